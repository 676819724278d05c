module trim_divider #(
  parameter int Width = 12,
  parameter int K     = 1472
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [Width:0] difference,
  output logic               done,
  output logic               fail,
  output logic [5:0]         trim
);

  // trim = round(K / D) - 1 with halves up, as floor((2 K + D) / (2 D)) - 1,
  // by restoring division over the seven quotient bits that can give 0 to 63
  localparam int Wide = Width + 12;

  logic            busy;
  logic [2:0]      bit_index;
  logic [Wide-1:0] remainder;
  logic [Wide-1:0] divisor;
  logic [5:0]      quotient;

  logic [Wide-1:0] numerator;
  logic [Wide-1:0] doubled;
  logic            take;
  logic [6:0]      quotient_next;

  assign numerator     = Wide'(2 * K) + Wide'(difference[Width-1:0]);
  assign doubled       = Wide'(difference[Width-1:0]) << 1;
  assign take          = remainder >= divisor;
  assign quotient_next = {quotient, take};

  // divisor holds 2 D aligned to the quotient bit under trial, and moves right one place a
  // cycle, so that no variable shift sits in front of the compare
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      bit_index <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      done      <= 1'b0;
      fail      <= 1'b0;
      trim      <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (difference <= 0 || numerator >= (doubled << 7)) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= 1'b1;
        end else begin
          busy      <= 1'b1;
          bit_index <= 3'd6;
          remainder <= numerator;
          divisor   <= doubled << 6;
          quotient  <= '0;
        end
      end else if (busy) begin
        if (take) begin
          remainder <= remainder - divisor;
        end
        divisor  <= divisor >> 1;
        quotient <= quotient_next[5:0];
        if (bit_index == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= (quotient_next == 7'd0) || (quotient_next > 7'd64);
          trim <= 6'(quotient_next - 7'd1);
        end else begin
          bit_index <= bit_index - 1'b1;
        end
      end
    end
  end

endmodule
