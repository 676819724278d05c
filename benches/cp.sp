charge pump current, compliance and charge per edge
.include analog/bias.spice
.include analog/cp.spice
.options method=trap

Vdd vdd 0 {vdd}

* bias with its enable and taps
Ven en_s 0 {vdd}
Ren en_s en 1k
Vtap1 tap1_s 0 0
Rtap1 tap1_s tap1 1k
Vtap0 tap0_s 0 0
Rtap0 tap0_s tap0 1k
Xbias vdd 0 en 0 tap1 tap0 pfix nfix icp_ref vpre bias

* pump controls, static levels through 1k
Vup up_s 0 dc 0 pulse(0 {vdd} 2n 100p 100p 200p 10n)
Rup up_s up 1k
Vupb upb_s 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 200p 10n)
Rupb upb_s upb 1k
Vdn dn_s 0 dc 0 pulse(0 {vdd} 2n 100p 100p 200p 10n)
Rdn dn_s dn 1k
Vdnb dnb_s 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 200p 10n)
Rdnb dnb_s dnb 1k
Vx2b x2b_s 0 {vdd}
Rx2b x2b_s x2b 1k
Vtrim5 trim5_s 0 0
Rtrim5 trim5_s trim5 1k
Vtrim4 trim4_s 0 {vdd}
Rtrim4 trim4_s trim4 1k
Vtrim3 trim3_s 0 0
Rtrim3 trim3_s trim3 1k
Vtrim2 trim2_s 0 0
Rtrim2 trim2_s trim2 1k
Vtrim1 trim1_s 0 0
Rtrim1 trim1_s trim1 1k
Vtrim0 trim0_s 0 0
Rtrim0 trim0_s trim0 1k

Vdd_pump vdd_pump 0 {vdd}
Ven_pump en_pump_s 0 {vdd}
Ren_pump en_pump_s en_pump 1k
Xpump vdd_pump 0 up upb dn dnb en_pump x2b trim5 trim4 trim3 trim2 trim1 trim0 icp_ref out cp

* output held by a source, current into it is the pump current
Vout out 0 0.9

.control
set num_threads=1
op
let vdd_now = v(vdd)
set vhigh = "$&vdd_now"
set failed = 0

foreach setting t0 t16 t63 x2
  strcmp first $setting t0
  if $first = 0
    alter Vtrim4 dc=0
    alter Vx2b dc=$vhigh
  end
  strcmp nominal $setting t16
  if $nominal = 0
    alter Vtrim4 dc=$vhigh
  end
  strcmp full $setting t63
  if $full = 0
    alter Vtrim5 dc=$vhigh
    alter Vtrim3 dc=$vhigh
    alter Vtrim2 dc=$vhigh
    alter Vtrim1 dc=$vhigh
    alter Vtrim0 dc=$vhigh
  end
  strcmp double $setting x2
  if $double = 0
    alter Vtrim5 dc=0
    alter Vtrim3 dc=0
    alter Vtrim2 dc=0
    alter Vtrim1 dc=0
    alter Vtrim0 dc=0
    alter Vx2b dc=0
  end

  * up alone
  alter Vup dc=$vhigh
  alter Vupb dc=0
  alter Vdn dc=0
  alter Vdnb dc=$vhigh
  dc Vout 0.35 1.35 0.05
  let iup = i(vout)
  let iup_mid = iup[11]
  let up_ua = 1e6*iup_mid
  let up_dev = 100*vecmax(abs(iup/iup_mid - 1))
  echo "iup_{$setting}_ua = $&up_ua"
  echo "dev_up_{$setting}_pct = $&up_dev"
  set up_ua = "$&up_ua"
  if iup_mid < 0.5e-6
    set failed = 1
  end

  * down alone
  alter Vup dc=0
  alter Vupb dc=$vhigh
  alter Vdn dc=$vhigh
  alter Vdnb dc=0
  dc Vout 0.35 1.35 0.05
  let idn = -i(vout)
  let idn_mid = idn[11]
  let dn_ua = 1e6*idn_mid
  let dn_dev = 100*vecmax(abs(idn/idn_mid - 1))
  echo "idn_{$setting}_ua = $&dn_ua"
  echo "dev_dn_{$setting}_pct = $&dn_dev"
  let mismatch = 200*($up_ua - dn_ua)/($up_ua + dn_ua)
  echo "mismatch_{$setting}_pct = $&mismatch"
  if idn_mid < 0.5e-6
    set failed = 1
  end

  * both on
  alter Vup dc=$vhigh
  alter Vupb dc=0
  dc Vout 0.35 1.35 0.05
  let inet = i(vout)
  let both_na = 1e9*inet[11]
  echo "inet_both_{$setting}_na = $&both_na"
end

* pump disabled, up and down both asserted
alter Ven_pump dc=0
dc Vout 0.35 1.35 0.05
let ioff = 1e9*vecmax(abs(i(vout)))
echo "ioff_disabled_na = $&ioff"
alter Ven_pump dc=$vhigh

* pulses as at lock, 200 ps both on, trim 16, every 10 ns to save time
alter Vx2b dc=$vhigh
alter Vtrim4 dc=$vhigh
tran 2p 32n 0 20p
let q_edge = 1e15*integ(i(vout))
meas tran q_start find q_edge at=21n
meas tran q_end find q_edge at=31n
let q_net = q_end - q_start
let q_pct = 100*q_net/(17e-6*200e-12*1e15)
echo "q_edge_fc = $&q_net"
echo "q_edge_pct = $&q_pct"
meas tran dump_dev max v(xpump.dump) from=21n to=31n
meas tran dump_low min v(xpump.dump) from=21n to=31n
let dump_swing_mv = 1000*(dump_dev - dump_low)
echo "dump_swing_mv = $&dump_swing_mv"
meas tran idd_pump avg i(vdd_pump) from=21n to=31n
meas tran idd_bias avg i(vdd) from=21n to=31n
let pump_mw = -1000*idd_pump*$vhigh
let bias_mw = -1000*idd_bias*$vhigh
echo "power_pump_mw = $&pump_mw"
echo "power_bias_mw = $&bias_mw"
if $failed > 0
  echo "cp bench: a pump current is missing"
  quit 1
end
.endc
.end
