.subckt bias vdd vss en tap1 tap0 nbias icp_ref vpre
Bladder ladder vss V = v(vdd,vss)*(0.5 - 0.1*((v(tap0,vss) > 0.9) - (v(tap1,vss) > 0.9))*((v(tap0,vss) > 0.9) != (v(tap1,vss) > 0.9)))
Rladder ladder vpre 22k
Bnbias nbias vss V = 0.6
Bicp icp_ref vss V = 0.6
.ends
