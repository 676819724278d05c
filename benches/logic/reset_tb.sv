`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk  = 1'b0;
  logic        rst_n   = 1'bx;
  logic        good    = 1'bx;
  logic [2:0]  bus_addr  = 'x;
  logic [15:0] bus_wdata = 'x;
  logic        bus_we    = 1'bx;

  logic [15:0] bus_rdata;
  logic        en;
  logic        bypass;
  logic        preset;
  logic [1:0]  tap;
  logic [4:0]  band;
  logic [5:0]  trim;
  logic [1:0]  ratio;
  logic        dual;

  daltwin_logic dut (
    .ref_clk  (ref_clk),
    .fb_clk   (fb_clk),
    .rst_n    (rst_n),
    .good     (good),
    .bus_addr (bus_addr),
    .bus_wdata(bus_wdata),
    .bus_we   (bus_we),
    .bus_rdata(bus_rdata),
    .en       (en),
    .bypass   (bypass),
    .preset   (preset),
    .tap      (tap),
    .band     (band),
    .trim     (trim),
    .ratio    (ratio),
    .dual     (dual)
  );

  always #10 ref_clk = ~ref_clk;
  always #9.3 fb_clk = ~fb_clk;

  function automatic int unknown_bits();
    logic [34:0] outputs;
    int count;
    outputs = {bus_rdata, en, bypass, preset, tap, band, trim, ratio, dual};
    count = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        count++;
      end
    end
    return count;
  endfunction

  int unknown;

  initial begin
    unknown = 0;

    // in reset, with every other input unknown
    #2 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 unknown += unknown_bits();
    $display("in reset: %b", {bus_rdata, en, bypass, preset, tap, band, trim, ratio, dual});

    // released, bus idle
    good      = 1'b0;
    bus_we    = 1'b0;
    bus_addr  = '0;
    bus_wdata = '0;
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 unknown += unknown_bits();
    $display("released: %b", {bus_rdata, en, bypass, preset, tap, band, trim, ratio, dual});

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
