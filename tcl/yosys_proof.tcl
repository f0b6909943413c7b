# NOTCH proof: Yosys maps a two-stage synchronizer feeding a counter onto a
# NOTCH-written Liberty library.
#   flops          -> dfflibmap with NOTCH's library only
#   combinational  -> abc with the kit's Liberty, minus the ORFS platform's
#                     DONT_USE_CELLS (read from its config.mk at run time),
#                     minus every cell name NOTCH's library defines, minus
#                     the kit's sequential cells.
# Run:  TMPDIR=/tmp yosys -q -c tcl/yosys_proof.tcl   (see scripts/proof_yosys.sh)
# Environment:
#   NOTCH_LIB   (required) Liberty written by NOTCH
#   RTL         (required) Verilog file, TOP its top module (default sync2_counter)
#   KIT_LIB     kit Liberty (default $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib)
#   PLATFORM_CONFIG  ORFS config.mk (default $FLOW_HOME/platforms/sky130hd/config.mk)
#   OUT_NETLIST optional path for the mapped netlist
#   EXPECT_FLOPS optional expected number of flop instances (default 6)
# Any failure raises a Tcl error, which makes yosys exit non-zero.

yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
proc die {msg} { error "PROOF-YOSYS: $msg" }
proc slurp {path} {
    if {![file readable $path]} { die "cannot read $path" }
    set fh [open $path r]; set t [read $fh]; close $fh; return $t
}

set notch_lib [env_or NOTCH_LIB ""]
set rtl       [env_or RTL ""]
set top       [env_or TOP sync2_counter]
set expect    [env_or EXPECT_FLOPS 6]
if {$notch_lib eq "" || $rtl eq ""} { die "NOTCH_LIB and RTL must be set" }
set pdk_root  [env_or PDK_ROOT /opt/pdk]
set pdk       [env_or PDK sky130A]
set kit_lib   [env_or KIT_LIB "$pdk_root/$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]
set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set plat_cfg  [env_or PLATFORM_CONFIG "$flow_home/platforms/sky130hd/config.mk"]

# --- DONT_USE_CELLS from the platform config.mk (joined continuation lines)
proc read_dont_use {cfg} {
    set text [string map [list "\\\n" " "] [slurp $cfg]]
    set cells {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(?:export\s+)?DONT_USE_CELLS\s*(?:\+|\?|:)?=(.*)$} $line -> rhs]} {
            regsub {#.*$} $rhs "" rhs
            foreach w $rhs {
                if {[string first "\$" $w] < 0} { lappend cells $w }
            }
        }
    }
    if {[llength $cells] == 0} { die "no DONT_USE_CELLS found in $cfg" }
    return $cells
}
set dont_use [read_dont_use $plat_cfg]

# --- cell names in NOTCH's library, and which of them are sequential
proc lib_cells {path} {
    set text [slurp $path]
    set all {}; set seq {}
    set idx [regexp -all -indices -inline {\mcell\s*\(\s*"?([A-Za-z0-9_$]+)"?\s*\)} $text]
    set starts {}
    foreach {whole name} $idx { lappend starts [list [lindex $whole 0] [string range $text {*}$name]] }
    set n [llength $starts]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $starts $i] s name
        set e [expr {$i + 1 < $n ? [lindex $starts [expr {$i + 1}] 0] - 1 : [string length $text]}]
        set body [string range $text $s $e]
        lappend all $name
        if {[regexp {\m(ff|latch|ff_bank|latch_bank|statetable)\s*\(} $body]} { lappend seq $name }
    }
    return [list $all $seq]
}
lassign [lib_cells $notch_lib] notch_all notch_seq
if {[llength $notch_seq] == 0} { die "NOTCH library $notch_lib defines no flop/latch cell" }
log "PROOF-YOSYS: NOTCH sequential cells: $notch_seq"
log "PROOF-YOSYS: [llength $dont_use] DONT_USE_CELLS from $plat_cfg"

# --- read and synthesise
if {[string match *.sv $rtl]} { read_slang $rtl } else { read_verilog -defer $rtl }
hierarchy -check -top $top
synth -top $top -flatten
# sequential mapping: NOTCH's library only
dfflibmap -liberty $notch_lib
select -assert-none {t:$_*FF*} {t:$_*DLATCH*} {t:$_SR_*} {t:$*dff*} {t:$*latch*}

# combinational mapping: kit library, minus dont_use, NOTCH names, kit sequentials
set abc_args [list -liberty $kit_lib]
foreach c $dont_use   { lappend abc_args -dont_use $c }
foreach c $notch_all  { lappend abc_args -dont_use $c }
foreach g {sky130_fd_sc_hd__df* sky130_fd_sc_hd__edf* sky130_fd_sc_hd__sdf*
           sky130_fd_sc_hd__dl* sky130_fd_sc_hd__sdl* sky130_fd_sc_hd__lpflow_inputisolatch*} {
    lappend abc_args -dont_use $g
}
abc {*}$abc_args
opt_clean -purge

# blackbox views for check: kit first, then NOTCH's overwriting shared names
read_liberty -lib -ignore_miss_func $kit_lib
read_liberty -lib -overwrite $notch_lib
hierarchy -check -top $top
check -assert

# --- assertions on the mapped netlist
select -assert-none {t:$*}
set seq_sel {}
foreach c $notch_seq { lappend seq_sel "t:$c" }
select -assert-count $expect {*}$seq_sel
# nothing but NOTCH flops and kit cells outside the dont_use list
foreach c $dont_use { select -assert-none "t:$c" }
stat -top $top

set out [env_or OUT_NETLIST ""]
if {$out ne ""} { write_verilog -noattr -noexpr -nohex -nodec -selected $out }
log "PROOF-YOSYS: OK $expect flops on NOTCH cells ($notch_seq)"
