refrx delay match and output duty
.include analog/refrx.spice
.include analog/pfd.spice

Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* 50 MHz reference, 200 ps edges, 50 Ohm source
Vsrc src 0 pulse(0 {vdd} 2n 200p 200p {ref_duty*20n-200p} 20n)
Rsrc src ref_in 50

Xdut vdd 0 ref_in ref ref_b ref_clk refrx

* the two detectors' ref inputs, and the logic clock pin
Xpfda vaux 0 ref 0 0 0 upa upba dna dnba pfd
Xpfdb vaux 0 ref_b 0 0 0 upb upbb dnb dnbb pfd
Clogic ref_clk 0 10f

.options method=trap
.save v(ref_in) v(ref) v(ref_b) v(ref_clk) i(Vdd)
.tran 5p 82n

.meas tran t_in_rise when v(ref_in)={vdd/2} rise=3
.meas tran t_in_fall when v(ref_in)={vdd/2} fall=3
.meas tran t_ref_rise when v(ref)={vdd/2} rise=3
.meas tran t_refb_rise when v(ref_b)={vdd/2} rise=3
.meas tran t_ref_fall when v(ref)={vdd/2} fall=3
.meas tran t_refb_fall when v(ref_b)={vdd/2} fall=4
.meas tran t_ref_next when v(ref)={vdd/2} rise=4
.meas tran t_refb_next when v(ref_b)={vdd/2} rise=4
.meas tran t_clk_rise when v(ref_clk)={vdd/2} rise=3

.meas tran delay_rise_ps param='1e12*(t_ref_rise-t_in_rise)'
.meas tran delay_fall_ps param='1e12*(t_refb_rise-t_in_fall)'
.meas tran skew_ps param='delay_rise_ps-delay_fall_ps'
.meas tran clk_delay_ps param='1e12*(t_clk_rise-t_in_rise)'
.meas tran in_duty_pct param='100*(t_in_fall-t_in_rise)/20n'
.meas tran ref_duty_pct param='100*(t_ref_fall-t_ref_rise)/(t_ref_next-t_ref_rise)'
.meas tran ref_b_duty_pct param='100*(t_refb_fall-t_refb_rise)/(t_refb_next-t_refb_rise)'

.meas tran idd avg i(Vdd) from=40n to=80n
.meas tran power_uw param='-1e6*idd*vdd'

.control
set num_threads=1
.endc
.end
