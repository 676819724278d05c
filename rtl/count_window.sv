module count_window #(
  parameter int Width      = 12,
  parameter int SkipCycles = 8,
  parameter int Short      = 128,
  parameter int Long       = 1024
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             long_window,
  input  logic [Width-1:0] fb_count,
  output logic             done,
  output logic [Width-1:0] count
);

  // fb_count lags the fb_clk edges by three reference cycles (two sync flops and the
  // gray decode), and the first snapshot waits that much past the skip
  localparam int Latency = 3;
  localparam int TimerBits = $clog2(Long + SkipCycles + Latency);

  logic                 busy;
  logic                 counting;
  logic                 long_held;
  logic [TimerBits-1:0] timer;
  logic [Width-1:0]     first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      counting  <= 1'b0;
      long_held <= 1'b0;
      timer     <= '0;
      first     <= '0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        counting  <= 1'b0;
        long_held <= long_window;
        timer     <= TimerBits'(SkipCycles + Latency - 1);
      end else if (busy) begin
        if (timer != '0) begin
          timer <= timer - 1'b1;
        end else if (!counting) begin
          counting <= 1'b1;
          first    <= fb_count;
          timer    <= long_held ? TimerBits'(Long - 1) : TimerBits'(Short - 1);
        end else begin
          busy     <= 1'b0;
          counting <= 1'b0;
          done     <= 1'b1;
          count    <= fb_count - first;
        end
      end
    end
  end

endmodule
