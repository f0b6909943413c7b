* One pathology: two pfets gated by the master node M1 reach VPWR, so the
* feedback inverter's device is ambiguous and the fault must refuse.
.subckt twofb M0 M1 VPWR VPB
X0 a M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 b M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
