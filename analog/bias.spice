.subckt bias vdd vss en bypass tap1 tap0 pfix nfix icp_ref vpre

* enable
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier core, 10 uA, 4:1 nmos pair
XMc1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 core_p core_n core_s vss sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRc core_s vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=5.74
XMc3 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc4 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up, off once core_n is up
XMs1 start enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2 start core_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 core_p start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs4 start enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps
XMd1 core_p en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 core_n enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd3 nbias enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd5 icp_ref enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd6 vr_gate enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd7 vr_p en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd8 rr_gate enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd9 rr_p en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring bias, 16.2 uA from the ring reference. The core's share is gone, because with xhigh_po's
* coefficient in place the core's current rises 2.6 times from -40 to 125 C
XMo1v nbias rr_p vdd vdd sky130_fd_pr__pfet_01v8 W=32.48 L=2 nf=4
XMo2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* fixed path into the ring, 5 times nbias, onto diodes of the stage devices' length. the nfet side at
* twice the current, because its mismatch against the pfet diode moves the duty of every stage at once
XMfix pfix_d nbias fix_s vss sky130_fd_pr__nfet_01v8 W=40.3 L=2 nf=11 ad=6.707 as=6.707 pd=7.335 ps=7.335
XMfix_en fix_s en vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XMfd_p pfix_d pfix_d vdd vdd sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 nf=2 ad=1.276 as=2.552 pd=0.58 ps=9.96
XMfd_m nfix_d pfix_d vdd vdd sky130_fd_pr__pfet_01v8 W=17.6 L=0.3 nf=4 ad=2.552 as=3.828 pd=1.16 ps=10.54
XMfd_n nfix_d nfix_d vss vss sky130_fd_pr__nfet_01v8 W=8.8 L=0.3 nf=4 ad=1.276 as=1.914 pd=1.16 ps=6.14
XMd10 pfix_d en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd11 nfix_d enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fixed gates filtered far below the loop bandwidth, because every device on this path is common to
* the three stages. MOS capacitors in inversion, lvt so they stay there at slow and cold
XRfp pfix_d pfix vss sky130_fd_pr__res_xhigh_po w=0.35 l=700
XCfp vdd pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=10 m=24
XRfn nfix_d nfix vss sky130_fd_pr__res_xhigh_po w=0.35 l=700
XCfn vss nfix vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m=24

* filter bypass through the first half of power-up, minimum switches to keep their charge small
XMbp pfix_d bypass pfix vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbn nfix_d bypass nfix vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preset ladder, ten sections, the top one shortened by the header resistance
XMl0 ladder_top enb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRl1 vss ladder1 vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl2 ladder1 tap_ref vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl3 tap_ref ladder3 vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl4 ladder3 tap_low vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl5 tap_low tap_mid vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl6 tap_mid tap_high vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl7 tap_high ladder7 vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl8 ladder7 ladder8 vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=0.69 l=16.96
XRl10 ladder9 ladder_top vss sky130_fd_pr__res_high_po w=0.69 l=16.2

* unit current, 0.2 vdd across xhigh poly of the filter's width, 4 uA out of icp_ref, so that the
* pump current times the filter's R cancels over process and temperature
XMv1 vr_tail core_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMv2 vr_mirror tap_ref vr_tail vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMv3 vr_gate vr_sense vr_tail vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMv4 vr_mirror vr_mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMv5 vr_gate vr_mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCv vr_gate vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15
* lvt follower leaves the amplifier output 0.3 V below its tail
XMv6 vr_p vr_gate vr_sense vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRv vr_sense vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=28.83
XMv7 vr_p vr_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMv8 icp_ref vr_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMv9 icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ring reference, 0.2 vdd across xhigh_po and high_po in series, 4 uA. xhigh_po falls by 1.47e-3 and
* high_po rises by 5.1e-4 per K, so 85% of the sum in high_po makes it rise by about 2e-4 per K. The
* pump's unit alone would speed the ring up by 29% from -40 to 125 C, and a flat sum still lets the
* starved bands run 6 to 8% fast when hot, because the control current rises with the degeneration's 1/R
XMr1 rr_tail core_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr2 rr_mirror tap_ref rr_tail vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr3 rr_gate rr_sense rr_tail vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr4 rr_mirror rr_mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr5 rr_gate rr_mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCr rr_gate vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XMr6 rr_p rr_gate rr_sense vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the xhigh part is 2.85 um wide, because at 0.69 um it is 4.3 um long and the kit's voltage-dependent
* body then lets the operating point settle with tens of kV across it at ss and 125 C
XRr_x rr_sense rr_mid vss sky130_fd_pr__res_xhigh_po w=2.85 l=18.7
XRr_h rr_mid vss vss sky130_fd_pr__res_high_po w=0.69 l=162.5
XMr7 rr_p rr_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tap decode
XMt1 tap1b tap1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2 tap1b tap1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3 tap0b tap0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt4 tap0b tap0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5 sel_low tap1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt6 sel_low tap0b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt7 sel_low tap0b nor_low vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt8 nor_low tap1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt9 sel_high tap1b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt10 sel_high tap0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt11 sel_high tap0 nor_high vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt12 nor_high tap1b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt13 sel_mid sel_low vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt14 sel_mid sel_high vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt15 sel_mid sel_high nor_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt16 nor_mid sel_low vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt17 sel_lowb sel_low vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt18 sel_lowb sel_low vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt19 sel_highb sel_high vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt20 sel_highb sel_high vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt21 sel_midb sel_mid vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt22 sel_midb sel_mid vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap select, lvt pmos because a pfet_01v8 is off with its channel at mid-rail
XMg1 vpre sel_low tap_low vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2 vpre sel_lowb tap_low vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg3 vpre sel_mid tap_mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg4 vpre sel_midb tap_mid vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg5 vpre sel_high tap_high vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg6 vpre sel_highb tap_high vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cw1 core_p vss 5f
Cw2 core_n vss 5f
Cw3 nbias vss 10f
Cw10 pfix_d vss 5f
Cw11 nfix_d vss 5f
Cw4 icp_ref vss 10f
Cw6 vpre vss 5f
Cw7 vr_sense vss 3f
Cw8 tap_ref vss 3f
Cw9 rr_sense vss 3f
.ends
