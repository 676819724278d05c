.subckt bias vdd vss en bypass tap1 tap0 pfix nfix icp_ref vpre
Bladder ladder vss V = v(vdd,vss)*(0.5 - 0.1*((v(tap0,vss) > 0.9) - (v(tap1,vss) > 0.9))*((v(tap0,vss) > 0.9) != (v(tap1,vss) > 0.9)))
Rladder ladder vpre 22k
Bpfix pfix vss V = v(vdd,vss) - 1.1
Bnfix nfix vss V = 0.85
Bicp icp_ref vss V = 0.6
.ends
