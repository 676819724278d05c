bias start-up, currents and preset taps
.include analog/bias.spice
.options method=trap

* supply ramps from zero in 2 us through the package resistance
Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd})
Rsupply supply vdd 1
Ven en_s 0 {vdd}
Ren en_s en 1k
Vtap1 tap1_s 0 0
Rtap1 tap1_s tap1 1k
Vtap0 tap0_s 0 0
Rtap0 tap0_s tap0 1k
Xbias vdd 0 en 0 tap1 tap0 pfix nfix icp_ref vpre bias

* copies of the two current outputs, drains held at the diode voltage
Enbias nbias_copy 0 nbias 0 1
Vnbias nbias_copy nbias_d 0
XMnbias nbias_d nbias 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Eicp icp_copy 0 icp_ref 0 1
Vicp icp_copy icp_d 0
XMicp icp_d icp_ref 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset load, the filter's three preset switches and 0.1 pF of wire
Iprobe 0 vpre 0
Cpreset vpre 0 0.1p

.control
set num_threads=1
set failed = 0

* start-up from zero supply
tran 1n 20u 0 10n uic
meas tran nbias_end find i(vnbias) at=19.9u
meas tran t_nbias when i(vnbias)=nbias_end*0.95 rise=1
let startup_us = 1e6*t_nbias
echo "startup_nbias_us = $&startup_us"
let nbias_tran_ua = 1e6*nbias_end
echo "nbias_after_startup_ua = $&nbias_tran_ua"
if nbias_end < 5e-6
  set failed = 1
end

* currents and taps at the final supply
op
let vdd_now = v(vdd)
set vhigh = "$&vdd_now"
let nbias_ua = 1e6*i(vnbias)
let icp_ref_ua = 1e6*i(vicp)
let iunit_ua = icp_ref_ua/4
let power_mw = -1000*i(vsupply)*v(vdd)
let vpre_00 = v(vpre)/v(vdd)
echo "nbias_ua = $&nbias_ua"
echo "icp_ref_ua = $&icp_ref_ua"
echo "iunit_ua = $&iunit_ua"
echo "power_bias_mw = $&power_mw"
echo "vpre_00_ratio = $&vpre_00"
let vpre_mid_v = v(vpre)
set vpre_mid = "$&vpre_mid_v"
if nbias_ua < 5
  set failed = 1
end

alter Iprobe dc=2u
op
let rth_mid_kohm = (v(vpre) - $vpre_mid)/2e-6/1000
echo "rth_mid_kohm = $&rth_mid_kohm"
alter Iprobe dc=0

alter Vtap0 dc=$vhigh
op
let vpre_01 = v(vpre)/v(vdd)
echo "vpre_01_ratio = $&vpre_01"
alter Vtap1 dc=$vhigh
op
let vpre_11 = v(vpre)/v(vdd)
echo "vpre_11_ratio = $&vpre_11"
alter Vtap0 dc=0
op
let vpre_10 = v(vpre)/v(vdd)
echo "vpre_10_ratio = $&vpre_10"

* powered down
alter Ven dc=0
op
let off_ua = -1e6*i(vsupply)
let nbias_off = v(nbias)
let icp_ref_off = v(icp_ref)
echo "idd_off_ua = $&off_ua"
echo "nbias_off_v = $&nbias_off"
echo "icp_ref_off_v = $&icp_ref_off"

if $failed > 0
  echo "bias bench: no current after start-up"
  quit 1
end
.endc
.end
