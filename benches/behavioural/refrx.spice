.subckt refrx vdd vss ref_in ref ref_b ref_clk
Bref ref vss V = v(vdd,vss)*0.5*(1 + tanh(30*(v(ref_in,vss) - 0.5*v(vdd,vss))))
Bref_b ref_b vss V = v(vdd,vss)*0.5*(1 - tanh(30*(v(ref_in,vss) - 0.5*v(vdd,vss))))
Bref_clk ref_clk vss V = v(ref,vss)
.ends
