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
Xbias vdd 0 en en tap1 tap0 pfix nfix icp_ref vpre bias

* copies of the fixed pfet diode and of the pump's unit, drains held at the diode voltage
Efixed fixed_copy 0 pfix 0 1
Vfixed fixed_d fixed_copy 0
XMfixed fixed_d pfix vdd vdd sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 nf=2 ad=1.276 as=2.552 pd=0.58 ps=9.96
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
meas tran fixed_end find i(vfixed) at=19.9u
meas tran t_fixed when i(vfixed)=fixed_end*0.95 rise=1
let startup_us = 1e6*t_fixed
echo "startup_fixed_us = $&startup_us"
let fixed_tran_ua = 1e6*fixed_end
echo "fixed_after_startup_ua = $&fixed_tran_ua"
if fixed_end < 5e-6
  set failed = 1
end

* currents and taps at the final supply
op
let vdd_now = v(vdd)
set vhigh = "$&vdd_now"
let fixed_ua = 1e6*i(vfixed)
let icp_ref_ua = 1e6*i(vicp)
let iunit_ua = icp_ref_ua/4
let power_mw = -1000*i(vsupply)*v(vdd)
let vpre_00 = v(vpre)/v(vdd)
echo "fixed_ua = $&fixed_ua"
echo "icp_ref_ua = $&icp_ref_ua"
echo "iunit_ua = $&iunit_ua"
echo "power_bias_mw = $&power_mw"
echo "vpre_00_ratio = $&vpre_00"
let vpre_mid_v = v(vpre)
set vpre_mid = "$&vpre_mid_v"
if fixed_ua < 5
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
let pfix_off = v(pfix)
let icp_ref_off = v(icp_ref)
echo "idd_off_ua = $&off_ua"
echo "pfix_off_v = $&pfix_off"
echo "icp_ref_off_v = $&icp_ref_off"

if $failed > 0
  echo "bias bench: no current after start-up"
  quit 1
end
.endc
.end
