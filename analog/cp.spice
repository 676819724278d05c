.subckt cp vdd vss up upb dn dnb en x2b trim5 trim4 trim3 trim2 trim1 trim0 icp_ref out up_skew=0

* up_skew scales the width of every up source by (1 + up_skew). it is a hook for the loop bench,
* which sets +0.025 and -0.025 on the two pumps to apply the a against b mismatch budget.

* control inverters
XMi_enbn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_enbp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_x2n x2 x2b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_x2p x2 x2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_trimb0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_trimb0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_trimb1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_trimb1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_trimb2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_trimb2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_trimb3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_trimb3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_trimb4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_trimb4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_trimb5n trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi_trimb5p trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference input, 8 x 5.2 uA from icp_ref
* the unit leg carries 1.3 uA, because the switched tails return about 30% of each edge's
* charge to dump when the filter node moves
* eight copies, so that pline, which the large mirrors load heavily, settles quickly when dual
* enables pump b
XMr1 ref_d icp_ref vss vss sky130_fd_pr__nfet_01v8 W=10.4 L=1 m=8 mult=8 ad=3.016 as=3.016 pd=21.38 ps=21.38
XMr2 pline en ref_d vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* up reference diode, half b drops out in fallback to double the current
* one unit for diodes, legs and the down mirror (pfet W=12 L=3, nfet W=8 L=4): large for the
* a against b matching, at W/L of 4 and 2 for the headroom at 1.35 and 0.35 V
XMp1 pdiode pline vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=3 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp2 pdiode pline_b vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=3 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
* reference cascodes at the shared cascodes' density near trim 18, so each diode sits at the
* legs' drain voltage
XMp3 pline pcasc pdiode vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp4 pline_b x2b pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp5 pline_b x2 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp6 pline_b x2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode biases, three times the current to settle with the larger cascodes
XMb1 pcasc_d icp_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 pcasc en pcasc_d vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb3 pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow long diodes leave about 0.2 V across the sources below the cascodes
XMb4 ncasc_s pline vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=3 m=3 mult=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMb5 ncasc pcasc ncasc_s vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb6 ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down reference diode
* 32 units each, since this mirror and diode set most of the pump's net charge offset
XMn1 nmir_s pline vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=3 m=32 mult=32 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMn2 nline pcasc nmir_s vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=27 mult=27 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn3 nline ncasc ndiode vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=27 mult=27 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4 ndiode nline vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps
XMe1 pline en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2 pcasc en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3 nline enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe4 ncasc enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe5 amp_bias en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up sources, unit leg and trim legs
XMu0 up_sum pline vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}
XMu1 up_sum up_g0 vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}
XMu2 up_sum up_g1 vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 m=2 mult=2 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}
XMu3 up_sum up_g2 vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 m=4 mult=4 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}
XMu4 up_sum up_g3 vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 m=8 mult=8 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}
XMu5 up_sum up_g4 vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 m=16 mult=16 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}
XMu6 up_sum up_g5 vdd vdd sky130_fd_pr__pfet_01v8 W={12*(1+up_skew)} L=3 m=32 mult=32 ad={3.48*(1+up_skew)} as={3.48*(1+up_skew)} pd={24.58+24*up_skew} ps={24.58+24*up_skew}

* down sinks, unit leg and trim legs
XMd0 dn_sum nline vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd1 dn_sum dn_g0 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd2 dn_sum dn_g1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd3 dn_sum dn_g2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd4 dn_sum dn_g3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd5 dn_sum dn_g4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd6 dn_sum dn_g5 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shared cascodes
* one cascode per side keeps the tail that the switches toggle small: every leg's own cascode put
* 0.2 pF there, which shares the edge's charge with the filter node and lost half of it
XMuc up_tail pcasc up_sum vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc dn_tail ncasc dn_sum vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim leg gates
XMt0a up_g0 trim0 pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt0b up_g0 trimb0 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0c up_g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0d dn_g0 trim0 nline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt0e dn_g0 trimb0 nline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0f dn_g0 trimb0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1a up_g1 trim1 pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1b up_g1 trimb1 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1c up_g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1d dn_g1 trim1 nline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1e dn_g1 trimb1 nline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1f dn_g1 trimb1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2a up_g2 trim2 pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2b up_g2 trimb2 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2c up_g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2d dn_g2 trim2 nline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2e dn_g2 trimb2 nline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2f dn_g2 trimb2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt3a up_g3 trim3 pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt3b up_g3 trimb3 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3c up_g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3d dn_g3 trim3 nline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt3e dn_g3 trimb3 nline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3f dn_g3 trimb3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt4a up_g4 trim4 pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt4b up_g4 trimb4 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4c up_g4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4d dn_g4 trim4 nline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt4e dn_g4 trimb4 nline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4f dn_g4 trimb4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt5a up_g5 trim5 pline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt5b up_g5 trimb5 pline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5c up_g5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5d dn_g5 trim5 nline vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt5e dn_g5 trimb5 nline vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5f dn_g5 trimb5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering switches
* lvt devices, because a pfet_01v8 gate at 0 V barely turns on with the tail at mid-rail
* pfets W=8 keep the up current within 6.5% up to 1.35 V at trim 63 doubled at ss, where W=6 lost 9.9%
* every gate gets the same nfet and pfet, so up, upb, dn and dnb load alike
XMs1 out up up_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 out upb up_tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs3 dump upb up_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 dump up up_tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs5 out dn dn_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs6 out dnb dn_tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs7 dump dnb dn_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs8 dump dn dn_tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica amplifier, nmos half, 32 uA tail mirrored from icp_ref
* lvt pairs, so that the two halves overlap over 0.35 to 1.35 V at 1.71 V
XMa1 amp_nt icp_ref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa2 amp_ns en amp_nt vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 amp_nd out amp_ns vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa4 dump dump amp_ns vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa5 amp_nd amp_nd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa6 dump amp_nd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica amplifier, pmos half
XMa7 amp_bias_d icp_ref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa8 amp_bias en amp_bias_d vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa9 amp_bias amp_bias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa10 amp_pt amp_bias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa11 amp_ps enb amp_pt vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa12 amp_pd out amp_ps vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa13 dump dump amp_ps vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa14 amp_pd amp_pd vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa15 dump amp_pd vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.8 pF holds dump through the switch edges and sets the dominant pole
XCd dump vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* wire estimates
Cw1 up_tail vss 10f
Cw2 dn_tail vss 10f
Cw3 dump vss 10f
Cw4 pline vss 15f
Cw5 nline vss 15f
Cw6 pcasc vss 10f
Cw7 ncasc vss 10f
Cw8 out vss 5f
.ends
