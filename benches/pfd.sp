pfd reset width, gain through zero, enable retiming
.include analog/pfd.spice

Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* reference driver
Vrefsrc refsrc 0 pulse({vdd} 0 4.925n 0.15n 0.15n 9.85n 20n)
Rref refsrc refdrv 100
XMrn ref refdrv 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp ref refdrv vaux vaux sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback driver, lag 2 ns through the enable tests, then stepped every four cycles
Vfbsrc fbsrc 0 pwl(
+ 0 {vdd} 6.925n {vdd} 7.075n 0 16.925n 0 17.075n {vdd} 26.925n {vdd}
+ 27.075n 0 36.925n 0 37.075n {vdd} 46.925n {vdd} 47.075n 0 56.925n 0
+ 57.075n {vdd} 66.925n {vdd} 67.075n 0 76.925n 0 77.075n {vdd} 86.925n {vdd}
+ 87.075n 0 96.925n 0 97.075n {vdd} 106.925n {vdd} 107.075n 0 116.925n 0
+ 117.075n {vdd} 126.925n {vdd} 127.075n 0 136.925n 0 137.075n {vdd} 146.925n {vdd}
+ 147.075n 0 156.925n 0 157.075n {vdd} 166.925n {vdd} 167.075n 0 176.925n 0
+ 177.075n {vdd} 186.925n {vdd} 187.075n 0 196.925n 0 197.075n {vdd} 206.925n {vdd}
+ 207.075n 0 216.925n 0 217.075n {vdd} 226.925n {vdd} 227.075n 0 236.925n 0
+ 237.075n {vdd} 246.925n {vdd} 247.075n 0 256.925n 0 257.075n {vdd} 266.925n {vdd}
+ 267.075n 0 276.925n 0 277.075n {vdd} 284.925n {vdd} 285.075n 0 294.925n 0
+ 295.075n {vdd} 304.925n {vdd} 305.075n 0 314.925n 0 315.075n {vdd} 324.925n {vdd}
+ 325.075n 0 334.925n 0 335.075n {vdd} 344.925n {vdd} 345.075n 0 354.925n 0
+ 355.075n {vdd} 364.945n {vdd} 365.095n 0 374.945n 0 375.095n {vdd} 384.945n {vdd}
+ 385.095n 0 394.945n 0 395.095n {vdd} 404.945n {vdd} 405.095n 0 414.945n 0
+ 415.095n {vdd} 424.945n {vdd} 425.095n 0 434.945n 0 435.095n {vdd} 444.905n {vdd}
+ 445.055n 0 454.905n 0 455.055n {vdd} 464.905n {vdd} 465.055n 0 474.905n 0
+ 475.055n {vdd} 484.905n {vdd} 485.055n 0 494.905n 0 495.055n {vdd} 504.905n {vdd}
+ 505.055n 0 514.905n 0 515.055n {vdd} 525.125n {vdd} 525.275n 0 535.125n 0
+ 535.275n {vdd} 545.125n {vdd} 545.275n 0 555.125n 0 555.275n {vdd} 565.125n {vdd}
+ 565.275n 0 575.125n 0 575.275n {vdd} 585.125n {vdd} 585.275n 0 595.125n 0
+ 595.275n {vdd} 604.725n {vdd} 604.875n 0 614.725n 0 614.875n {vdd} 624.725n {vdd}
+ 624.875n 0 634.725n 0 634.875n {vdd} 644.725n {vdd} 644.875n 0 654.725n 0
+ 654.875n {vdd} 664.725n {vdd} 664.875n 0 674.725n 0 674.875n {vdd} 686.925n {vdd}
+ 687.075n 0 696.925n 0 697.075n {vdd} 706.925n {vdd} 707.075n 0 716.925n 0
+ 717.075n {vdd} 726.925n {vdd} 727.075n 0 736.925n 0 737.075n {vdd} 746.925n {vdd}
+ 747.075n 0 756.925n 0 757.075n {vdd} 762.925n {vdd} 763.075n 0 772.925n 0
+ 773.075n {vdd} 782.925n {vdd} 783.075n 0 792.925n 0 793.075n {vdd} 802.925n {vdd}
+ 803.075n 0 812.925n 0 813.075n {vdd} 822.925n {vdd} 823.075n 0 832.925n 0
+ 833.075n {vdd})
Rfb fbsrc fbdrv 100
XMfn fb fbdrv 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfp fb fbdrv vaux vaux sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* en released inside ref high at 26 ns and inside ref low at 137 ns, hold over 182 to 246 ns
Vensrc ensrc 0 pwl(0 0 26n 0 26.15n {vdd} 82n {vdd} 82.15n 0 137n 0 137.15n {vdd})
Ren ensrc en 1k
Vholdsrc holdsrc 0 pwl(0 0 182n 0 182.15n {vdd} 246n {vdd} 246.15n 0)
Rhold holdsrc hold 1k

Xdut vdd 0 ref fb en hold up upb dn dnb pfd

* pump switch gates and wire
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f

.options method=trap
.save v(up) v(dn) v(upb) v(dnb) v(ref) v(fb) i(Vdd)
.tran 10p 845n

* release inside ref high, between the ref and fb edges
.meas tran t_first_a when v(up)={vdd/2} rise=1 td=26n
.meas tran en_high_first_up_ns param='1e9*(t_first_a-26n)'
.meas tran en_high_early_v max par('v(up)+v(dn)') from=26n to=44n

* release inside ref low
.meas tran t_first_b when v(up)={vdd/2} rise=1 td=137n
.meas tran en_low_first_up_ns param='1e9*(t_first_b-137n)'
.meas tran disabled_v max par('v(up)+v(dn)') from=83n to=164n

* hold, then release between the ref and fb edges
.meas tran t_first_c when v(up)={vdd/2} rise=1 td=246n
.meas tran hold_first_up_ns param='1e9*(t_first_c-246n)'
.meas tran held_v max par('v(up)+v(dn)') from=183n to=264n

* average up minus dn per cycle at each lag
.meas tran area_0 integ par('v(up)-v(dn)') from=300n to=360n
.meas tran updn_0_ps param='1e12*area_0/(3*vdd)'
.meas tran area_p20 integ par('v(up)-v(dn)') from=380n to=440n
.meas tran updn_p20_ps param='1e12*area_p20/(3*vdd)'
.meas tran area_m20 integ par('v(up)-v(dn)') from=460n to=520n
.meas tran updn_m20_ps param='1e12*area_m20/(3*vdd)'
.meas tran area_p200 integ par('v(up)-v(dn)') from=540n to=600n
.meas tran updn_p200_ps param='1e12*area_p200/(3*vdd)'
.meas tran area_m200 integ par('v(up)-v(dn)') from=620n to=680n
.meas tran updn_m200_ps param='1e12*area_m200/(3*vdd)'
.meas tran area_p2000 integ par('v(up)-v(dn)') from=700n to=760n
.meas tran updn_p2000_ps param='1e12*area_p2000/(3*vdd)'
.meas tran area_m2000 integ par('v(up)-v(dn)') from=780n to=840n
.meas tran updn_m2000_ps param='1e12*area_m2000/(3*vdd)'

* reset pulse, dn width while fb lags 200 ps
.meas tran t_dn_on when v(dn)={vdd/2} rise=1 td=540n
.meas tran t_dn_off when v(dn)={vdd/2} fall=1 td=540n
.meas tran reset_ps param='1e12*(t_dn_off-t_dn_on)'

* output crossings, up and upb while fb lags 2 ns, dn and dnb while it leads
.meas tran t_up_on when v(up)={vdd/2} rise=1 td=700n
.meas tran t_upb_on when v(upb)={vdd/2} fall=1 td=700n
.meas tran t_up_off when v(up)={vdd/2} fall=1 td=700n
.meas tran t_upb_off when v(upb)={vdd/2} rise=1 td=700n
.meas tran t_dn_lead_on when v(dn)={vdd/2} rise=1 td=780n
.meas tran t_dnb_lead_on when v(dnb)={vdd/2} fall=1 td=780n
.meas tran t_dn_lead_off when v(dn)={vdd/2} fall=1 td=780n
.meas tran t_dnb_lead_off when v(dnb)={vdd/2} rise=1 td=780n
.meas tran up_cross_on_ps param='1e12*(t_upb_on-t_up_on)'
.meas tran up_cross_off_ps param='1e12*(t_upb_off-t_up_off)'
.meas tran dn_cross_on_ps param='1e12*(t_dnb_lead_on-t_dn_lead_on)'
.meas tran dn_cross_off_ps param='1e12*(t_dnb_lead_off-t_dn_lead_off)'

.meas tran idd avg i(Vdd) from=300n to=845n
.meas tran power_uw param='-1e6*idd*vdd'

.control
set num_threads=1
.endc
.end
