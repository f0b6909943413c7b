* NOTCH metastability deck: {{SUBCKT}} corner {{CORNER}} {{TEMP}} C {{VDD}} V
*
* One run = one D-to-CLK offset.  The data edge crosses vth_in*vdd at
* (capturing CLK edge crossing vth_in*vdd) - toff, so toff > 0 means data
* before clock (setup side).  The balance offset is the toff at which the
* final Q flips; delta = toff - balance.
*
* Placeholders (double-brace NAME) are substituted textually by the deck generator:
*   MODEL_LIB    path of libs.tech/combined/sky130.lib.spice
*   CORNER       model corner section (tt, ss, ff, ...)
*   TEMP         temperature in C
*   VDD          supply in V
*   SCALE        .option scale for the DUT netlist (1e-6 for the kit's plain
*                sky130_fd_sc_hd.spice, whose sizes read w=420000u)
*   DUT_INCLUDE  file holding the .subckt of the cell
*   SUBCKT       subckt name, e.g. sky130_fd_sc_hd__dfxtp_1
*   DUT_CONNECT  nets in the subckt pin order; for dfxtp_1
*                (CLK D VGND VNB VPB VPWR Q): clk d vgnd vgnd vpwr vpwr q
*   NODE_M0      flattened name of master-latch node M0 (dfxtp_1: xd.a_466_413#)
*   NODE_M1      flattened name of master-latch node M1 (dfxtp_1: xd.a_634_159#)
*                The instance is named XD, so ngspice names a subckt-internal
*                node n as xd.n (lower case).
*   RELTOL       transient reltol (1e-5 recommended; see report)
*   TSTEP        tran print step (1p)
*   MAXSTEP      tran maximum step (1p; the halving check uses 0.5p)
*   WAVE_FILE    file that receives the waveforms, one row per time point,
*                columns: time v(q) v(M0) v(M1) (12 significant digits);
*                used by the latch-node tau method
* Swept values are .param lines so they can also be changed with
* alterparam + reset in an interactive/pipe session.

*== models
.lib "{{MODEL_LIB}}" {{CORNER}}
.temp {{TEMP}}
.option reltol={{RELTOL}}

*== DUT
.option scale={{SCALE}}
.include "{{DUT_INCLUDE}}"
.param vdd={{VDD}}
* thresholds, fractions of vdd, read from the Liberty header
.param vth_in=0.5 vth_out=0.5 slew_lo=0.2 slew_hi=0.8 slew_derate=1.0
* swept: offset (s), D direction (1 = D rises, 0 = D falls), slews (s, Liberty
* 20-80 transition), output load (F)
.param toff=50p ddir=1 tslew_clk=10p tslew_d=10p cload=3.4f
* timeline: largest |toff| the deck must accommodate, resolution time allowed
.param toffmax=500p tresmax=2n
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
XD {{DUT_CONNECT}} {{SUBCKT}}

*== loads
CLOAD q 0 {cload}

*== stimuli
* full 0-100 % ramp times from the Liberty slew definition
.param trc='tslew_clk/(slew_derate*(slew_hi-slew_lo))'
.param trd='tslew_d/(slew_derate*(slew_hi-slew_lo))'
* first CLK pulse loads the old D value (Q := !final D), then CLK low
* (master transparent) while D moves, then the capturing edge at tclk
.param t1=100p
.param tph='max(trc,trd)+200p'
.param t2='t1+trc+tph'
.param tclk='t2+trc+toffmax+trd+200p'
.param tstop='tclk+tresmax'
.param tqend='tstop-2p'
.param tdx='tclk-toff'
.param dlead='ddir*vth_in+(1-ddir)*(1-vth_in)'
VCLK clk 0 PWL(0 0 {t1} 0 {t1+trc} {vdd} {t2} {vdd} {t2+trc} 0
+ {tclk-vth_in*trc} 0 {tclk+(1-vth_in)*trc} {vdd})
VD d 0 PWL(0 {(1-ddir)*vdd} {tdx-dlead*trd} {(1-ddir)*vdd}
+ {tdx+(1-dlead)*trd} {ddir*vdd})
.tran {{TSTEP}} {tstop} 0 {{MAXSTEP}}

*== measure
* clock-to-Q of the capturing edge (fails when Q does not move: D lost)
.meas tran tcq trig v(clk) val={vth_in*vdd} rise=2 targ v(q) val={vth_out*vdd} cross=1 td={tclk}
* achieved offset at the thresholds (sanity check of the stimulus)
.meas tran toffm trig v(d) val={vth_in*vdd} cross=1 td={t2} targ v(clk) val={vth_in*vdd} rise=2
* final Q: tells on which side of the balance point the run lies
.meas tran qend find v(q) at={tqend}
.meas tran m1end find v({{NODE_M1}}) at={tqend}
* master resolution time: last crossing of M1 through 90 % / 10 % vdd; use
* tm1hi when m1end > vdd/2, else tm1lo (the other one is meaningless)
.meas tran tm1hi trig v(clk) val={vth_in*vdd} rise=2 targ v({{NODE_M1}}) val={0.9*vdd} rise=last
.meas tran tm1lo trig v(clk) val={vth_in*vdd} rise=2 targ v({{NODE_M1}}) val={0.1*vdd} fall=last

.control
set num_threads=1
set numdgt=12
set wr_singlescale
save q clk d {{NODE_M0}} {{NODE_M1}}
run
wrdata {{WAVE_FILE}} v(q) v({{NODE_M0}}) v({{NODE_M1}})
echo NOTCH_DONE
.endc
.end
