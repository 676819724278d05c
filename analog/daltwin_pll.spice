.subckt daltwin_pll vdd vss ref_in clk_out ref_clk fb_clk good band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 ratio1 ratio0 dual preset tap1 tap0 en bypass
+ up_skew_a=0 up_skew_b=0
* up_skew_a and up_skew_b are bench hooks for the pump A-against-B mismatch runs, zero in the product

* reference receiver
Xrefrx vdd vss ref_in ref ref_b ref_clk refrx

* rising-edge detector
Xpfd_a vdd vss ref fb en preset up_a upb_a dn_a dnb_a pfd
Xcp_a vdd vss up_a upb_a dn_a dnb_a en dual trim5 trim4 trim3 trim2 trim1 trim0 icp_ref va cp up_skew={up_skew_a}

* falling-edge detector, off in fallback
Xpfd_b vdd vss ref_b fb_b dual preset up_b upb_b dn_b dnb_b pfd
Xcp_b vdd vss up_b upb_b dn_b dnb_b dual vdd trim5 trim4 trim3 trim2 trim1 trim0 icp_ref vb cp up_skew={up_skew_b}

* shared-integrator filter
Xlf vdd vss va vb vi preset vpre lf

* ring and divider
Xvco vdd vss va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div vco
Xdiv vdd vss ck_div ref ratio1 ratio0 fb fb_b fb_clk win good div

* bias and output
Xbias vdd vss en bypass tap1 tap0 pfix nfix icp_ref vpre bias
Xobuf vdd vss ck_out en clk_out obuf

* wire estimates between blocks
Cw_ref ref vss 8f
Cw_ref_b ref_b vss 8f
Cw_fb fb vss 8f
Cw_fb_b fb_b vss 8f
Cw_up_a up_a vss 3f
Cw_upb_a upb_a vss 3f
Cw_dn_a dn_a vss 3f
Cw_dnb_a dnb_a vss 3f
Cw_up_b up_b vss 3f
Cw_upb_b upb_b vss 3f
Cw_dn_b dn_b vss 3f
Cw_dnb_b dnb_b vss 3f
Cw_va va vss 10f
Cw_vb vb vss 10f
Cw_pfix pfix vss 20f
Cw_nfix nfix vss 20f
Cw_icp icp_ref vss 20f
Cw_ck_out ck_out vss 5f
Cw_ck_div ck_div vss 5f
Cw_win win vss 3f
.ends
