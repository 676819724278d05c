.subckt vco vdd vss va vb band4 band3 band2 band1 band0 nbias en ck_out ck_div wire=1
* wire scales the wire estimates, 0 gives the bare schematic

* enable
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fixed bias filter, 1.4 MOhm and 1.8 pF, pole near 64 kHz (85 kHz with low passives)
XRf nbias nbias_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=200
XCf nbias_f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fixed bias, three times nbias (60 uA at tt)
XMfix pctl nbias_f fix_s vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
* switch wide so its drop moves the mirror by under 5%
XMfix_en fix_s en vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74

* control inputs
* lvt and wide, so the branch still conducts at 0.45 V at ff and -40 C
XMvi_a pvi va src_a vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XRvi_a src_a bot_a vss sky130_fd_pr__res_xhigh_po w=1 l=50
XMvi_a_en bot_a en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvi_b pvi vb src_b vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XRvi_b src_b bot_b vss sky130_fd_pr__res_xhigh_po w=1 l=50
XMvi_b_en bot_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* knee branches, gated from the input sources, so they open about two lvt thresholds up, near the mid
* tap, and hold Kv up where the stage delay no longer follows the ring current. A device stacked on
* a diode would leave a floating node that stops the operating point at ss with the controls low.
XMk_a pvi src_a knee_a vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XRk_a knee_a bot_a vss sky130_fd_pr__res_xhigh_po w=1 l=20
XMk_b pvi src_b knee_b vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XRk_b knee_b bot_b vss sky130_fd_pr__res_xhigh_po w=1 l=20
* lvt diode keeps pvi high, so the input devices stay saturated up to 1.35 V at 1.71 V supply
XMvi_d pvi pvi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMvi_m nvi pvi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* gain of 4.5 from the summed branches into the ring current, wide for a low nvi, because pctl falls
* to 0.23 V at ss with the controls at 1.35 V
XMvi_n nvi nvi vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XMvi_s pctl nvi vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4 ad=2.61 as=3.915 pd=1.16 ps=10.74

* starving gates, ratio 10 to the stage devices
XMdp pctl pctl vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdp_n nctl pctl vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn nctl nctl vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp_off pctl en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn_off nctl en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 1
XMsp1 sp1 pctl vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
* lvt pair, because the plain pfet at L=0.3 has |Vt| near 0.93 V and the stack then misses 1.25 GHz at ss
XMip1 n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMin1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XMsn1 sn1 nctl vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
* parking devices, one of each on every stage to keep the loads equal
XMkp1 n1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkn1 n1 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* band bank, unit 2 x 2 um (9.2 fF), the smallest MIM the layout generator draws.
* the least significant bit is a unit in series with a unit to ground, a half step, because one unit
* is 15% of the stage capacitance and a whole-unit step would exceed the fine range at ss.
* switches sized for about 12 ps on each capacitor
XCb1_0 n1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XCh1 b1_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMsw1_0 b1_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCb1_1 n1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMsw1_1 b1_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCb1_2 n1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMsw1_2 b1_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCb1_3 n1 b1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMsw1_3 b1_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=2 ad=0.487 as=0.974 pd=0.58 ps=4.52
XCb1_4 n1 b1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMsw1_4 b1_4 band4 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=4 ad=0.974 as=1.462 pd=1.16 ps=5.1
* an off plate is tied to its node, so it follows the node and its switch stays off over the
* whole swing; left floating it starts wherever the switch opened and charges for microseconds.
* the half-step plate keeps its series unit to ground, so it has no tie
XMpl1_1 b1_1 band1 n1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl1_2 b1_2 band2 n1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl1_3 b1_3 band3 n1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl1_4 b1_4 band4 n1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2
XMsp2 sp2 pctl vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMip2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMin2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XMsn2 sn2 nctl vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMkp2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkn2 n2 en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb2_0 n2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XCh2 b2_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMsw2_0 b2_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCb2_1 n2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMsw2_1 b2_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCb2_2 n2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMsw2_2 b2_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCb2_3 n2 b2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMsw2_3 b2_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=2 ad=0.487 as=0.974 pd=0.58 ps=4.52
XCb2_4 n2 b2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMsw2_4 b2_4 band4 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=4 ad=0.974 as=1.462 pd=1.16 ps=5.1
XMpl2_1 b2_1 band1 n2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl2_2 b2_2 band2 n2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl2_3 b2_3 band3 n2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl2_4 b2_4 band4 n2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 3
XMsp3 sp3 pctl vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMip3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMin3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XMsn3 sn3 nctl vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMkp3 n3 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkn3 n3 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb3_0 n3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XCh3 b3_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMsw3_0 b3_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCb3_1 n3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMsw3_1 b3_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCb3_2 n3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMsw3_2 b3_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCb3_3 n3 b3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMsw3_3 b3_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=2 ad=0.487 as=0.974 pd=0.58 ps=4.52
XCb3_4 n3 b3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMsw3_4 b3_4 band4 vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=4 ad=0.974 as=1.462 pd=1.16 ps=5.1
XMpl3_1 b3_1 band1 n3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl3_2 b3_2 band2 n3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl3_3 b3_3 band3 n3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpl3_4 b3_4 band4 n3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* taps to the output buffer, the divider and a dummy
* lvt, the pfet at the stages' length, so the threshold follows the ring's swing over supply and
* temperature. svt taps (1 and 2 um) shifted the tap's duty by -2.5% at ff and +1.6% at ss.
* 1.85 um against 0.7 centres the duty at ss, where mismatch spreads it most
XMtn1 ck_out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMtp1 ck_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.85 L=0.35 nf=1 ad=0.537 as=0.537 pd=4.28 ps=4.28
XMtn2 ck_div n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMtp2 ck_div n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.85 L=0.35 nf=1 ad=0.537 as=0.537 pd=4.28 ps=4.28
XMtn3 dummy n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMtp3 dummy n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.85 L=0.35 nf=1 ad=0.537 as=0.537 pd=4.28 ps=4.28
* dummy load, the size of the output buffer input
XMdum_n dummy_x dummy vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdum_p dummy_x dummy vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cw_n1 n1 vss {4f*wire}
Cw_n2 n2 vss {4f*wire}
Cw_n3 n3 vss {4f*wire}
Cw_t1 ck_out vss {2f*wire}
Cw_t2 ck_div vss {2f*wire}
Cw_t3 dummy vss {2f*wire}
Cw_pctl pctl vss {5f*wire}
Cw_nctl nctl vss {5f*wire}
.ends
