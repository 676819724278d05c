.subckt refrx vdd vss ref_in ref ref_b ref_clk
* input inverter
XMi1n input_n ref_in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p input_n ref_in vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ref, four inversions
* The pfets of a2 and a4 are narrow to trim the ref delay to the ref_b path. The input
* trip point sits 59 mV below vdd/2 at ff and 38 mV above it at ss, and the trim is
* centred so that the slow-cold and fast-hot crossings also stay inside 10 ps.
XMa2n rise1 input_n vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMa2p rise1 input_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMa3n rise2 rise1 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMa3p rise2 rise1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMa4n ref rise2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa4p ref rise2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.42 L=0.15 nf=1 ad=0.412 as=0.412 pd=3.42 ps=3.42

* ref_b, three inversions and a pass gate in place of the fourth
XMb2n fall1 input_n vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMb2p fall1 input_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMb3n fall2 vdd fall1 vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMb3p fall2 vss fall1 vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMb4n ref_b fall2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4p ref_b fall2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* logic clock, and a dummy to keep the two paths equally loaded
XMc4n ref_clk rise2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4p ref_clk rise2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMc5n dummy fall2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5p dummy fall2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* wire estimates, outputs run to the detectors and the logic
Cw1 ref vss 4f
Cw2 ref_b vss 4f
Cw3 ref_clk vss 4f
Cw4 input_n vss 1f
.ends
