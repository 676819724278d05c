.subckt cp vdd vss up upb dn dnb en x2b trim5 trim4 trim3 trim2 trim1 trim0 icp_ref out up_skew=0
Bcode code vss V = (1 + 32*(v(trim5,vss) > 0.9) + 16*(v(trim4,vss) > 0.9) + 8*(v(trim3,vss) > 0.9)
+ + 4*(v(trim2,vss) > 0.9) + 2*(v(trim1,vss) > 0.9) + (v(trim0,vss) > 0.9)) * (2 - (v(x2b,vss) > 0.9)) * (v(en,vss) > 0.9)
Rcode code vss 1meg
Bpump vss out I = 1u*v(code,vss)*((1 + up_skew)*0.5*(1 + tanh(20*(v(up,vss) - 0.9))) - 0.5*(1 + tanh(20*(v(dn,vss) - 0.9))))
.ends
