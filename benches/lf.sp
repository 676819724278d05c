loop filter resistors, capacitors and preset gates
.include analog/lf.spice
.options method=trap

Vdd vdd 0 {vdd}
Vva va 0 {vdd/2}
Vvb vb 0 {vdd/2}
Vvi vi 0 {vdd/2}
Vpreset preset_s 0 0
Rpreset preset_s preset 1k
Vvpre vpre 0 {vdd/2}
Xlf vdd 0 va vb vi preset vpre lf

.control
op
let vdd_now = v(vdd)
set vhigh = "$&vdd_now"

* proportional resistor, 10 mV across it at the ends and the middle of the control range
foreach level low mid high
  strcmp is_low $level low
  strcmp is_mid $level mid
  let common = 1.35
  if $is_low = 0
    let common = 0.45
  end
  if $is_mid = 0
    let common = 0.9
  end
  let across = common + 0.01
  alter vvi dc=$&common
  alter vvb dc=$&common
  alter vva dc=$&across
  op
  let r_kohm = 1e-3*0.01/(-i(vva))
  echo "r_{$level}_kohm = $&r_kohm"
  if $is_mid = 0
    set r_mid = "$&r_kohm"
  end
end

* capacitors from the quadrature current at 100 MHz, far above the filter corners
alter vva dc=0.9
alter vvb dc=0.9
alter vvi dc=0.9
alter vvi ac=1
ac lin 1 100meg 100meg
let c1_pf = 1e12*imag(-i(vvi))/(2*pi*100e6)
echo "c1_pf = $&c1_pf"
set c1 = "$&c1_pf"
alter vvi ac=0
alter vva ac=1
ac lin 1 100meg 100meg
let c2_pf = 1e12*imag(-i(vva))/(2*pi*100e6)
echo "c2_pf = $&c2_pf"
alter vva ac=0
let zero_ns = $r_mid*$c1
let ripple_ns = $r_mid*c2_pf
echo "zero_tau_ns = $&zero_ns"
echo "ripple_tau_ns = $&ripple_ns"

* preset on at each tap (0.4, 0.5 and 0.6 of the supply), va 10 mV above it
alter vpreset dc=$vhigh
foreach level low mid high
  strcmp is_low $level low
  strcmp is_mid $level mid
  let tap = 0.6*$vhigh
  if $is_low = 0
    let tap = 0.4*$vhigh
  end
  if $is_mid = 0
    let tap = 0.5*$vhigh
  end
  let across = tap + 0.01
  alter vvpre dc=$&tap
  alter vvi dc=$&tap
  alter vvb dc=$&tap
  alter vva dc=$&across
  op
  let ron_kohm = 1e-3*0.01/i(vvpre)
  echo "preset_ron_{$level}_kohm = $&ron_kohm"
end

* preset off, controls at each end of their range against vpre at mid-rail
alter vpreset dc=0
alter vvpre dc=0.9
alter vva dc=1.35
alter vvb dc=1.35
alter vvi dc=1.35
op
let leak_high_fa = 1e15*abs(i(vvpre))
echo "preset_leak_high_fa = $&leak_high_fa"
alter vva dc=0.45
alter vvb dc=0.45
alter vvi dc=0.45
op
let leak_low_fa = 1e15*abs(i(vvpre))
echo "preset_leak_low_fa = $&leak_low_fa"
.endc
.end
