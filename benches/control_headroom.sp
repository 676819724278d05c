control diode's headroom with both controls at the top of the fine range
.include analog/bias.spice
.include analog/vco.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 0 0 pfix nfix icp_ref vpre bias
Xvco vdd 0 va vb 0 0 0 0 0 pfix nfix vdd ck_out ck_div vco
Va va 0 1.35
Vb vb 0 1.35
Cw_pfix pfix 0 20f
Cw_nfix nfix 0 20f
Cicp icp_ref 0 20f

* the ring held at a defined point, because the operating point of a running ring is arbitrary
.ic v(xvco.n1)=0

.control
op
* the input that sinks the control current into the diode keeps its drain above its Vdsat
let input_vds = v(xvco.pctl) - v(xvco.src_a)
let input_vdsat = @m.xvco.xmvi_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let input_margin = input_vds - input_vdsat
let branch_ua = 1e6*@m.xvco.xmvi_a.msky130_fd_pr__nfet_01v8_lvt[id]
echo "pctl_v = $&v(xvco.pctl)"
echo "nctl_v = $&v(xvco.nctl)"
echo "input_vds_v = $&input_vds"
echo "input_vdsat_v = $&input_vdsat"
echo "input_margin_v = $&input_margin"
echo "branch_ua = $&branch_ua"
.endc
.end
