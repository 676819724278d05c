.subckt obuf vdd vss in en out
Bout drive vss V = v(vdd,vss)*0.5*(1 + tanh(30*(v(in,vss) - 0.5*v(vdd,vss))))*(v(en,vss) > 0.9)
Rout drive out 100
.ends
