current_design daltwin_logic

# clocks
# The flow reads synthesis's delay target from the text of the first clock's period, so that
# period stays a literal.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The ring's fastest setting (band 0, both controls at 1.35 V) ran at 2.7208 GHz at ff in the
# divider bench (signoff sim of divider at ff, commit a42d783). Over the smallest ratio, 16, that is
# 5.8806 ns, rounded down here toward the faster clock.
create_clock -name fb_clk -period 5.88 [get_ports fb_clk]

set ref_period [get_property [get_clocks ref_clk] period]
set fb_period [get_property [get_clocks fb_clk] period]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# gray count into ref_clk
# Each bit's path is held to one fb_clk period, so bits launched on different fb_clk edges
# never reach the synchroniser together. The clocks are asynchronous, so there is no hold check.
set gray_capture [get_cells {crossing.first*}]
if {[llength $gray_capture] != 12} {
  error "gray capture: [llength $gray_capture] registers named crossing.first, expected 12"
}
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to $gray_capture
set_false_path -hold -from [get_clocks fb_clk] -to $gray_capture

# register bus
# The bus master is taken to run on ref_clk, to launch and capture on its rising edge and to
# use at most 40% of the period on its own side. Its outputs may change right at the edge.
set bus_budget [expr {0.4 * $ref_period}]
set bus_inputs [get_ports {bus_addr* bus_wdata* bus_we}]
set_input_delay -max $bus_budget -clock ref_clk $bus_inputs
set_input_delay -min 0 -clock ref_clk $bus_inputs
set_output_delay -max $bus_budget -clock ref_clk [get_ports bus_rdata*]
set_output_delay -min 0 -clock ref_clk [get_ports bus_rdata*]

# good
# div re-latches good on the reference's falling edge, and the lock detector samples it on
# ref_clk's rising edge. The divider check of the CI run of commit 009dc69 (good_margin_ns, duty
# 50.5%) finds the nearest rising edge 9.53 to 9.65 ns from a change at ss to ff. The change
# follows the falling edge at 10.1 ns, so that edge is the next one, and good changes 10.35 to
# 10.47 ns after the edge that starts the cycle. At duty 49.5% the falling edge comes 0.2 ns
# earlier, and good with it.
set_input_delay -max 10.5 -clock ref_clk [get_ports good]
set_input_delay -min 10.1 -clock ref_clk [get_ports good]

# reset
# rst_n only clears the reset synchronisers, which release it on their own clocks.
set_false_path -from [get_ports rst_n]

# en, bypass, preset, tap, band, trim, ratio and dual leave flip-flops for the analog blocks,
# which are timed by their own benches, so these outputs take no output delay.
