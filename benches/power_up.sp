bias and fixed gates from en rising, filter bypass as the logic drives it
.include analog/bias.spice
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-15

Vdd vdd 0 {vdd}

* en rises at 0.1 us and the bypass with it for 512 reference cycles; power-up ends 1024 cycles
* after en rises
Ven en_a 0 dc 0 pulse(0 {vdd} 100n 200p 200p 1 2)
Vsettled en_s en_a 0
Ren en_s en 1k
Vbypass bypass_s 0 dc 0 pwl(0 0 100n 0 100.2n {vdd} 10.34u {vdd} 10.3402u 0)
Rbypass bypass_s bypass 1k
Vtap1 tap1 0 0
Vtap0 tap0 0 0
Xbias vdd 0 en bypass tap1 tap0 pfix nfix icp_ref vpre bias
Cw_pfix pfix 0 20f
Cw_nfix nfix 0 20f
Cicp icp_ref 0 20f
Cvpre vpre 0 10f

* the three stages' fixed starving devices load the gates, drains held near their mean
XMsp sp pfix vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=0.3 nf=22 ad=12.76 as=13.92 pd=6.38 ps=14.96 m=3
Vsp sp 0 {vdd-0.3}
XMsn sn nfix 0 0 sky130_fd_pr__nfet_01v8 W=44 L=0.3 nf=22 ad=6.38 as=6.96 pd=6.38 ps=10.96 m=3
Vsn sn 0 0.3

.control
tran 5n 20.58u 0 5n
meas tran pfix_end find v(pfix) at=20.58u
meas tran nfix_end find v(nfix) at=20.58u
meas tran pfix_release find v(pfix) at=10.34u
meas tran nfix_release find v(nfix) at=10.34u
set pfix_end = "$&pfix_end"
set nfix_end = "$&nfix_end"
set pfix_release = "$&pfix_release"
set nfix_release = "$&nfix_release"

* the gates settled, en high and the bypass open
meas tran vdd_end find v(vdd) at=20.58u
set vhigh = "$&vdd_end"
alter vsettled dc=$vhigh
op
let pfix_error = 1000*($pfix_end - v(pfix))
let nfix_error = 1000*($nfix_end - v(nfix))
let pfix_step = 1000*($pfix_release - v(pfix))
let nfix_step = 1000*($nfix_release - v(nfix))
let fixed_ua = 1e6*i(vsp)/30
echo "pfix_v = $&v(pfix)"
echo "nfix_v = $&v(nfix)"
echo "fixed_diode_ua = $&fixed_ua"
echo "pfix_error_mv = $&pfix_error"
echo "nfix_error_mv = $&nfix_error"
echo "pfix_error_at_release_mv = $&pfix_step"
echo "nfix_error_at_release_mv = $&nfix_step"
.endc
.end
