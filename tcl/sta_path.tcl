# NOTCH path check, STA side: OpenSTA times the two-stage synchronizer on a
# NOTCH library and prints the arrivals and transitions that notch compares
# with the same circuit at transistor level (`notch path`).
# Run:  sta -no_init -no_splash -exit tcl/sta_path.tcl
# Environment:
#   STA_LIB        the NOTCH Liberty file (flops link to it alone)
#   STA_NETLIST    gate netlist (tests/cases/rtl/sync2_gates.v); STA_TOP
#   STA_CLOCK_TRANSITION  clock transition, ns;  STA_OUTPUT_LOAD  pF
# Prints one line per value: "NOTCH-PATH <name> <value>", times in ns,
# capacitance in pF (set_cmd_units below); exits 1 on a failed step.

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
proc fail {msg} { puts "NOTCH-PATH-FAIL: $msg"; exit 1 }

set lib     [env_or STA_LIB ""]
set netlist [env_or STA_NETLIST ""]
set top     [env_or STA_TOP sync2_gates]
set tclk    [env_or STA_CLOCK_TRANSITION ""]
set load    [env_or STA_OUTPUT_LOAD ""]
if {$lib eq "" || $netlist eq "" || $tclk eq "" || $load eq ""} {
    fail "STA_LIB, STA_NETLIST, STA_CLOCK_TRANSITION and STA_OUTPUT_LOAD must be set"
}
if {[catch {read_liberty $lib} r] || $r eq "" || $r == 0} { fail "read_liberty $lib: $r" }
if {[catch {read_verilog $netlist} r]} { fail "read_verilog $netlist: $r" }
if {[catch {link_design $top} r] || !$r} { fail "link_design $top: $r" }
set_cmd_units -time ns -capacitance pF

create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $tclk [get_clocks clk]
set_input_delay 0 -clock clk [get_ports async_in]
set_input_transition $tclk [get_ports async_in]
set_output_delay 0 -clock clk [get_ports sync_out]
set_load $load [get_ports sync_out]

# Pin arrival properties need the search run first (OpenSTA 3.1 crashes
# reading them on a graph that was never timed).
report_checks -path_delay max -format end
puts "NOTCH-PATH time_unit 1e-9"
puts "NOTCH-PATH capacitance_unit 1e-12"
puts "NOTCH-PATH clock_transition $tclk"
puts "NOTCH-PATH output_load $load"
# d_*: FF1 clock-to-Q into FF2's D pin; q_*: FF2 clock-to-Q into the load.
foreach {tag pin} {d ff2/D q ff2/Q} {
    set p [get_pins $pin]
    foreach rf {rise fall} {
        puts "NOTCH-PATH ${tag}_$rf [get_property $p arrival_max_$rf]"
        puts "NOTCH-PATH ${tag}_${rf}_tr [get_property $p slew_max_$rf]"
    }
}
