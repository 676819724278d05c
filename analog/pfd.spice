.subckt pfd vdd vss ref fb en hold up upb dn dnb
* input inverters, the nand core acts on falling edges
XMi1n ref_n ref vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMi1p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMi2n fb_n fb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMi2p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* dummy load on fb, equal to the retime clock inverter on ref
XMi3n fb_dummy fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi3p fb_dummy fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference side
XMran0 ra_s0 up_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMran1 ref_gate ref_n ra_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrap0 ref_gate ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrap1 ref_gate up_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbn0 rb_s0 ref_hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbn1 ref_latch ref_gate rb_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbp0 ref_latch ref_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbp1 ref_latch ref_hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrcn0 rc_s0 reset_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrcn1 ref_hold ref_latch rc_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrcp0 ref_hold ref_latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrcp1 ref_hold reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdn0 rd_s0 reset_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdn1 rd_s1 ref_latch rd_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdn2 up_n ref_gate rd_s1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdp0 up_n ref_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdp1 up_n ref_latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdp2 up_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback side
XMgan0 ga_s0 dn_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgan1 fb_gate fb_n ga_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgap0 fb_gate fb_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgap1 fb_gate dn_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbn0 gb_s0 fb_hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbn1 fb_latch fb_gate gb_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbp0 fb_latch fb_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbp1 fb_latch fb_hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcn0 gc_s0 reset_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcn1 fb_hold fb_latch gc_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcp0 fb_hold fb_latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcp1 fb_hold reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdn0 gd_s0 reset_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdn1 gd_s1 fb_latch gd_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdn2 dn_n fb_gate gd_s1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdp0 dn_n fb_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdp1 dn_n fb_latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdp2 dn_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XMrsn0 rs_s0 fb_latch vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn1 rs_s1 fb_gate rs_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn2 rs_s2 ref_latch rs_s1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn3 clear_n ref_gate rs_s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp0 clear_n ref_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp1 clear_n ref_latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp2 clear_n fb_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp3 clear_n fb_latch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three inverters stretch the reset pulse past 150 ps at ff
XMd1n delay1 clear_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd1p delay1 clear_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd3n clear_late delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMd3p clear_late delay2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMrnp0 rn_s clear_late vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrnp1 reset_n disable rn_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrnn0 reset_n clear_late vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMrnn1 reset_n disable vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88

* enable request
XMe1n en_n en vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMe1p en_n en vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMeqp0 eq_s en_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMeqp1 request hold eq_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMeqn0 request en_n vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMeqn1 request hold vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88

* retime on the falling edge of ref
XMc1n clock_n ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc1p clock_n ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMc2n clock clock_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc2p clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMm1n master clock request vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm1p master clock_n request vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm2n master_n master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm2p master_n master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* keepers are weak so the clocked gates overwrite them
XMm3n master_keep master_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm3p master_keep master_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm4n master clock_n master_keep vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm4p master clock master_keep vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1n slave clock_n master_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1p slave clock master_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs2n enabled slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs2p enabled slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMs3n slave_keep enabled vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs3p slave_keep enabled vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs4n slave clock slave_keep vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs4p slave clock_n slave_keep vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset is asserted at once and released only by the retimed enable
XMdsn0 ds_s0 request vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsn1 disable enabled ds_s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsp0 disable enabled vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsp1 disable request vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* complementary outputs, the pass gate stands in for one inverter delay
XMu1n up_mid up_n vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMu1p up_mid up_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMu2n upb up_mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2p upb up_mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3n up_pass vdd up_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMu3p up_pass vss up_n vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMu4n up up_pass vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4p up up_pass vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMv1n dn_mid dn_n vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMv1p dn_mid dn_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMv2n dnb dn_mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMv2p dnb dn_mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMv3n dn_pass vdd dn_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMv3p dn_pass vss dn_n vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMv4n dn dn_pass vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMv4p dn dn_pass vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cw1 up_n vss 1f
Cw2 dn_n vss 1f
Cw3 reset_n vss 1f
Cw4 clear_n vss 1f
Cw5 ref_gate vss 1f
Cw6 fb_gate vss 1f
.ends
