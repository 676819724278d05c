.subckt lf vdd vss va vb vi preset vpre
* shared integrator, 12 pF
XC1 vi vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=6

* proportional paths, 60 kOhm each
XRA va vi vss sky130_fd_pr__res_xhigh_po w=0.69 l=19.0
XRB vb vi vss sky130_fd_pr__res_xhigh_po w=0.69 l=19.0

* ripple shunts, 0.2 pF each
XC2A va vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2B vb vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* preset inverter
XMPI presetb preset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMNI presetb preset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* preset gates onto vpre
* long channels keep the off-state leakage into c2 far below the pump's 17 uA at 125 C
XMNA va preset vpre vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA va presetb vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB vb preset vpre vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB vb presetb vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 vi preset vpre vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 vi presetb vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cwa va vss 5f
Cwb vb vss 5f
Cwi vi vss 10f
.ends
