.subckt obuf vdd vss in en out
* gate with enable
XM1 nand in stack vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 stack en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 nand in vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM4 nand en vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* taper
XM5 mid nand vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM6 mid nand vdd vdd sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM7 drive mid vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM8 drive mid vdd vdd sky130_fd_pr__pfet_01v8 W=9.6 L=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* output stage
XM9 out drive vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XM10 out drive vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* wire estimates
Cw1 nand vss 1f
Cw2 mid vss 2f
Cw3 drive vss 4f
.ends
