* a two-stage stand-in for the ring cell, enough for its structure: one stage in a cell of its own,
* the other drawn flat, a bank unit on each node, a control mirror and a fixed bias filter
.subckt ring_stage vdd vss in out sp sn pg ng bank
XMsp sp pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=2
XMip out in sp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XMin out in sn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
XMsn sn ng vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2
XCb out plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
XMsw plate bank vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1
.ends

.subckt vco vdd vss va band0 nbias n1 ck_out wire=1
Xs1 vdd vss n2 n1 sp1 sn1 pctl nctl band0 ring_stage
XMsp2 sp2 pctl vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=2
XMip2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XMin2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
XMsn2 sn2 nfix vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2
XCb2 n2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
XMsw2 b2_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1
* control mirror and fixed bias
XMvi pctl va src vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1
XRvi src vss vss sky130_fd_pr__res_xhigh_po_0p69 l=30
XMdp pctl pctl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1
XMdn nctl nctl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1
XRf nbias nfix vss sky130_fd_pr__res_xhigh_po w=0.35
+ l=200
XCf nfix vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMtap ck_out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1
Cw_n1 n1 vss {4f*wire}
.ends
