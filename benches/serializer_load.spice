.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt serializer_load vdd vss clk
* clock pins of the two flops
Xflop0 clk vss vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_4
Xflop1 clk vss vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_4

* select pin of the output mux, data held apart so the output follows the select
Xmux vss vdd clk vss vss vdd vdd muxout sky130_fd_sc_hd__mux2_4

* wire estimate, clock net to the serializer
Cwire clk vss 100f
.ends
