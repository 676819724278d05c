.subckt vco vdd vss va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div
+ f0={fitted_f0} k1={fitted_k1} k2={fitted_k2} v_mid={fitted_v_mid} n=20
* the divided phase is integrated directly, so the solver never has to resolve ring edges
* rate is the fb frequency in GHz, which keeps the node small against the solver's tolerances
Brate rate vss V = (f0 + 0.5*k1*(v(va,vss) + v(vb,vss) - 2*v_mid)
+ + 0.5*k2*((v(va,vss) - v_mid)^2 + (v(vb,vss) - v_mid)^2))/n/1e9
Rrate rate vss 1meg
Bx vss x I = -6.2832e9*v(rate,vss)*v(y,vss) + 1e8*v(x,vss)*(1 - v(x,vss)^2 - v(y,vss)^2)
By vss y I = 6.2832e9*v(rate,vss)*v(x,vss) + 1e8*v(y,vss)*(1 - v(x,vss)^2 - v(y,vss)^2)
Cx x vss 1
Cy y vss 1
Bdiv ck_div vss V = v(vdd,vss)*0.5*(1 + tanh(40*v(x,vss)))
Bout ck_out vss V = 0
.ends
