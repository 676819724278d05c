.subckt vco vdd vss va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div f_mid=1.01e9 kv=250e6 v_mid=0.9
* amplitude-held quadrature pair, so the phase stays bounded for the solver's relative tolerance
Bx vss x I = -6.2832*(f_mid + 0.5*kv*(v(va,vss) - v_mid) + 0.5*kv*(v(vb,vss) - v_mid))*v(y,vss)
+ + 1e9*v(x,vss)*(1 - v(x,vss)^2 - v(y,vss)^2)
By vss y I = 6.2832*(f_mid + 0.5*kv*(v(va,vss) - v_mid) + 0.5*kv*(v(vb,vss) - v_mid))*v(x,vss)
+ + 1e9*v(y,vss)*(1 - v(x,vss)^2 - v(y,vss)^2)
Cx x vss 1
Cy y vss 1
Bout ck_out vss V = v(vdd,vss)*0.5*(1 + tanh(8*v(x,vss)))
Bdiv ck_div vss V = v(vdd,vss)*0.5*(1 + tanh(8*v(x,vss)))
.ends
