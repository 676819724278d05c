.subckt div vdd vss ck ref ratio1 ratio0 fb fb_b fb_clk win good skew={fitted_skew}
* ck already carries the divided phase from the fitted ring
* the edges stay analog because an adc_bridge moves an edge by up to a time step
* the later of fb and fb_b passes an RC of the measured skew
Rfb ck fb_delayed 1k
Cfb fb_delayed vss {max(-skew, 1e-15)/1e3}
Rfb_b ck fb_b_delayed 1k
Cfb_b fb_b_delayed vss {max(skew, 1e-15)/1e3}
Bfb fb vss V = v(vdd,vss)*0.5*(1 + tanh(20*(v(fb_delayed,vss) - 0.5*v(vdd,vss))))
Bfb_b fb_b vss V = v(vdd,vss)*0.5*(1 - tanh(20*(v(fb_b_delayed,vss) - 0.5*v(vdd,vss))))
Bfb_clk fb_clk vss V = v(fb,vss)
Rwin win vss 1k
Rgood good vss 1k
.ends
