.subckt div vdd vss ck ref ratio1 ratio0 fb fb_b fb_clk win good n=20
Aadc [ck] [dck] adc_div
Adiv dck dfb fdiv
Ainv dfb dfbb inv_div
Azero zero zero_div
Adac [dfb dfbb dfb zero] [fb fb_b fb_clk win] dac_div
.model adc_div adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model fdiv d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=20p fall_delay=20p)
.model inv_div d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model zero_div d_pulldown
Rgood good vss 1k
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends
