module fb_counter #(parameter int Width = 12) (
  input  logic             fb_clk,
  input  logic             rst_n,
  output logic [Width-1:0] gray
);

  logic             rst_fb_n;
  logic [Width-1:0] binary;
  logic [Width-1:0] binary_next;

  reset_sync fb_reset (
    .clk       (fb_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_fb_n)
  );

  assign binary_next = binary + 1'b1;

  // gray comes straight from flops and moves one bit on each fb_clk edge
  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
