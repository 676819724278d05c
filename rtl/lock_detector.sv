module lock_detector #(parameter int Width = 12) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             dual_request,
  input  logic             good,
  input  logic [Width-1:0] fb_count,
  output logic             dual,
  output logic             locked
);

  localparam int GoodToDual = 16;
  localparam int GoodToLock = 64;
  localparam int BadToLoss  = 4;
  localparam int SlipToLoss = 2;

  logic [6:0]              good_run;
  logic [2:0]              bad_run;
  logic signed [Width+1:0] slip;
  logic [Width-1:0]        fb_previous;

  logic [6:0]              good_run_next;
  logic [2:0]              bad_run_next;
  logic [Width-1:0]        increment;
  logic signed [Width+1:0] slip_next;
  logic                    lost;

  assign good_run_next = !good ? 7'd0 : (&good_run) ? good_run : good_run + 7'd1;
  assign bad_run_next  = good ? 3'd0 : (&bad_run) ? bad_run : bad_run + 3'd1;

  // reference minus fb_clk edges
  assign increment = fb_count - fb_previous;
  assign slip_next = slip + (Width+2)'(1) - $signed({2'b00, increment});
  assign lost      = bad_run_next >= 3'(BadToLoss)
                  || slip_next >= (Width+2)'(SlipToLoss)
                  || slip_next <= -(Width+2)'(SlipToLoss);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_previous <= '0;
      good_run    <= '0;
      bad_run     <= '0;
      slip        <= '0;
      dual        <= 1'b0;
      locked      <= 1'b0;
    end else begin
      fb_previous <= fb_count;
      if (!run) begin
        good_run <= '0;
        bad_run  <= '0;
        slip     <= '0;
        dual     <= 1'b0;
        locked   <= 1'b0;
      end else if (locked) begin
        good_run <= good_run_next;
        bad_run  <= bad_run_next;
        slip     <= slip_next;
        dual     <= dual_request;
        if (lost) begin
          good_run <= '0;
          bad_run  <= '0;
          slip     <= '0;
          dual     <= 1'b0;
          locked   <= 1'b0;
        end
      end else begin
        // the edge count runs only once locked
        slip <= '0;
        if (dual && (!dual_request || bad_run_next >= 3'(BadToLoss))) begin
          // back to fallback, which cannot hold the half-period state
          dual     <= 1'b0;
          good_run <= '0;
          bad_run  <= '0;
        end else if (!dual && dual_request && good_run_next >= 7'(GoodToDual)) begin
          dual     <= 1'b1;
          good_run <= '0;
          bad_run  <= '0;
        end else begin
          good_run <= good_run_next;
          bad_run  <= bad_run_next;
          locked   <= good_run_next >= 7'(GoodToLock);
        end
      end
    end
  end

endmodule
