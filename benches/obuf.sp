obuf duty, edges, delay and power into the serializer clock load
.include analog/obuf.spice
.include benches/serializer_load.spice

Vbuf vbuf 0 {vdd}
Vload vload 0 {vdd}
Vaux vaux 0 {vdd}

* ring tap stand-in, a tap-sized inverter driven through a resistor
Vsrc src 0 pulse(0 {vdd} 0 100p 100p 400p 1n)
Rsrc src tapin 200
XMtn ck tapin 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp ck tapin vaux vaux sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable drops after the measured cycles
Ven ensrc 0 pwl(0 {vdd} 13n {vdd} 13.2n 0)
Ren ensrc en 1k

Xdut vbuf 0 ck en out obuf
Xload vload 0 out serializer_load

* load capacitance, charge drawn over one rising ramp
Vcap capin 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
Xcap vaux 0 capin serializer_load

.options method=trap
.tran 2p 16n

* both out and ck start high, so the first edge counted is a fall
.meas tran t_rise when v(out)={vdd/2} rise=5
.meas tran t_fall when v(out)={vdd/2} fall=6
.meas tran t_next when v(out)={vdd/2} rise=10
.meas tran duty_pct param='100*5*(t_fall-t_rise)/(t_next-t_rise)'
.meas tran in_rise when v(ck)={vdd/2} rise=5
.meas tran in_fall when v(ck)={vdd/2} fall=6
.meas tran in_next when v(ck)={vdd/2} rise=10
.meas tran in_duty_pct param='100*5*(in_fall-in_rise)/(in_next-in_rise)'

.meas tran out_rise trig v(out) val={0.1*vdd} rise=6 targ v(out) val={0.9*vdd} rise=6
.meas tran out_fall trig v(out) val={0.9*vdd} fall=6 targ v(out) val={0.1*vdd} fall=6
.meas tran in_to_rise trig v(ck) val={vdd/2} rise=6 targ v(out) val={vdd/2} rise=6
.meas tran in_to_fall trig v(ck) val={vdd/2} fall=6 targ v(out) val={vdd/2} fall=6
.meas tran rise_ps param='1e12*out_rise'
.meas tran fall_ps param='1e12*out_fall'
.meas tran delay_rise_ps param='1e12*in_to_rise'
.meas tran delay_fall_ps param='1e12*in_to_fall'

.meas tran ibuf avg i(Vbuf) from=4n to=12n
.meas tran iload avg i(Vload) from=4n to=12n
.meas tran buf_power_mw param='-1000*ibuf*vdd'
.meas tran power_mw param='-1000*(ibuf+iload)*vdd'

.meas tran qcap integ i(Vcap) from=0.95n to=2.5n
.meas tran load_cap_ff param='-1e15*qcap/vdd'

.meas tran off_max_v max v(out) from=14n to=16n

.control
set num_threads=1
.endc
.end
