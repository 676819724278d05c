module band_choice #(
  parameter int Width  = 12,
  parameter int Target = 128
) (
  input  logic [4:0]       final_band,
  input  logic [Width-1:0] final_low,
  input  logic [Width-1:0] final_high,
  input  logic [Width-1:0] neighbour_low,
  input  logic [Width-1:0] neighbour_high,
  output logic [4:0]       neighbour_band,
  output logic [4:0]       kept_band,
  output logic             fail
);

  logic signed [Width+1:0] final_margin;
  logic signed [Width+1:0] neighbour_margin;
  logic signed [Width+1:0] kept_margin;

  // short side of the fine range around the target
  function automatic logic signed [Width+1:0] margin(input logic [Width-1:0] low,
                                                     input logic [Width-1:0] high);
    logic signed [Width+1:0] above;
    logic signed [Width+1:0] below;
    above = $signed({2'b00, high}) - (Width+2)'(Target);
    below = (Width+2)'(Target) - $signed({2'b00, low});
    return (above < below) ? above : below;
  endfunction

  assign neighbour_band   = (final_band == 5'd31) ? 5'd30 : final_band + 5'd1;
  assign final_margin     = margin(final_low, final_high);
  assign neighbour_margin = margin(neighbour_low, neighbour_high);

  // a tie keeps the final code, which was counted first
  assign kept_band   = (final_margin >= neighbour_margin) ? final_band : neighbour_band;
  assign kept_margin = (final_margin >= neighbour_margin) ? final_margin : neighbour_margin;
  assign fail        = (kept_margin < 0) && (kept_band == 5'd0 || kept_band == 5'd31);

endmodule
