# NOTCH proof: OpenSTA reads a NOTCH-written Liberty and times a two-stage
# synchronizer built from its flops.
# Run:  sta -no_init -no_splash -exit tcl/sta_check.tcl   (see scripts/proof_sta.sh)
# Environment:
#   STA_LIBS      space-separated Liberty files, read in this order
#   STA_NOTCH_LIB the NOTCH library among them (flops must link to it)
#   STA_NETLIST   gate netlist; STA_TOP its top module
#   STA_CLK       clock port (default clk); STA_PERIOD in ns (default 10)
#   STA_FROM / STA_TO  launch and capture flop instances (default ff1 / ff2)
#   STA_FLOP_CELL flop cell name (default sky130_fd_sc_hd__dfxtp_1)
#   STA_ARCS      the arcs the NOTCH library holds for it (`notch arcs`); a
#                 setup/hold path is timed only when clock_to_q:Q and
#                 setup_hold:D are both there, else the script says which is
#                 missing (left out by admission) and times nothing
# The wrapper greps this script's output for Warning/Error lines; this
# script itself exits 1 on any failed assertion.

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
proc fail {msg} { puts "PROOF-STA-FAIL: $msg"; exit 1 }

set libs      [env_or STA_LIBS ""]
set notch_lib [env_or STA_NOTCH_LIB [lindex $libs end]]
set netlist   [env_or STA_NETLIST ""]
set top       [env_or STA_TOP sync2_gates]
set clk_port  [env_or STA_CLK clk]
set period    [env_or STA_PERIOD 10]
set from_inst [env_or STA_FROM ff1]
set to_inst   [env_or STA_TO ff2]
set flop_cell [env_or STA_FLOP_CELL sky130_fd_sc_hd__dfxtp_1]
# STA_ARCS set but empty: the library holds no arc of the flop at all.
set arcs [expr {[info exists ::env(STA_ARCS)] ? $::env(STA_ARCS) : "clock_to_q:Q setup_hold:D"}]
if {$libs eq "" || $netlist eq ""} { fail "STA_LIBS and STA_NETLIST must be set" }

puts "PROOF-STA-PHASE: read_liberty"
foreach l $libs {
    if {[catch {read_liberty $l} r] || $r eq "" || $r == 0} { fail "read_liberty $l: $r" }
}
puts "PROOF-STA-PHASE: link"
if {[catch {read_verilog $netlist} r]} { fail "read_verilog $netlist: $r" }
if {[catch {link_design $top} r] || !$r} { fail "link_design $top: $r" }
puts "PROOF-STA-PHASE: constraints"

# every instance of the flop cell must come from the NOTCH library file
set nflops 0
foreach inst [get_cells -hierarchical *] {
    set lc [get_property $inst liberty_cell]
    if {$lc eq "" || $lc eq "NULL"} { fail "instance [get_full_name $inst] has no Liberty cell" }
    if {[get_name $lc] eq $flop_cell} {
        set f [get_property [get_property $lc library] filename]
        if {[file normalize $f] ne [file normalize $notch_lib]} {
            fail "[get_full_name $inst] linked $flop_cell from $f, not $notch_lib"
        }
        incr nflops
    }
}
if {$nflops < 2} { fail "only $nflops $flop_cell instances linked" }

create_clock -name clk -period $period [get_ports $clk_port]
set_input_delay  0.0 -clock clk [delete_from_list [all_inputs] [get_ports $clk_port]]
set_output_delay 0.0 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

set missing {}
foreach need {clock_to_q:Q setup_hold:D} {
    if {[lsearch -exact $arcs $need] < 0} { lappend missing $need }
}
if {[llength $missing] > 0} {
    puts "PROOF-STA: NOT-TIMED $nflops flops from [file tail $notch_lib] read and linked; setup+hold $from_inst -> $to_inst not timed: the library holds no [join $missing {, }] (left out by admission)"
    exit 0
}

puts "PROOF-STA-PHASE: report"
set fp [get_pins $from_inst/CLK]
set tp [get_pins $to_inst/D]
foreach {kind label} {max setup min hold} {
    set paths [find_timing_paths -from $fp -to $tp -path_delay $kind]
    if {[llength $paths] == 0} { fail "no $label path $from_inst/CLK -> $to_inst/D" }
    report_checks -from $fp -to $tp -path_delay $kind -format full_clock -digits 4 \
        -fields {slew cap input_pins}
}
report_checks -path_delay min_max -digits 4
puts "PROOF-STA: OK $nflops flops from [file tail $notch_lib], setup+hold $from_inst -> $to_inst"
