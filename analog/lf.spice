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
* lvt pair, because a standard pair is off around the high tap at slow and cold (3.8 MOhm), with
* its nfet held off by body effect and its pfet short of gate drive
* l = 0.5 keeps the off-state leakage of all three to 0.16 nA at fast and hot (1.7 nA at l = 0.35)
* the pfet alone carries the high tap at slow and cold, so it is twice as wide (6 kOhm there)
XMNA va preset vpre vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA va presetb vpre vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB vb preset vpre vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB vb presetb vpre vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI2 vi preset vpre vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI2 vi presetb vpre vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cwa va vss 5f
Cwb vb vss 5f
Cwi vi vss 10f
.ends
