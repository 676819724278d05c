.subckt lf vdd vss va vb vi preset vpre
C1 vi vss 12p
Ra va vi 60k
Rb vb vi 60k
C2a va vss 0.2p
C2b vb vss 0.2p
Sa va vpre preset vss sw_lf
Sb vb vpre preset vss sw_lf
Si vi vpre preset vss sw_lf
.model sw_lf sw(vt=0.9 vh=0.1 ron=2k roff=1e13)
.ends
