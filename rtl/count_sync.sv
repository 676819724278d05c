module count_sync #(parameter int Width = 12) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] gray,
  output logic [Width-1:0] count
);

  logic [Width-1:0] first;
  logic [Width-1:0] second;

  function automatic logic [Width-1:0] gray_to_binary(input logic [Width-1:0] value);
    logic [Width-1:0] result;
    result[Width-1] = value[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      result[i] = result[i+1] ^ value[i];
    end
    return result;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= '0;
      second <= '0;
      count  <= '0;
    end else begin
      first  <= gray;
      second <= first;
      count  <= gray_to_binary(second);
    end
  end

endmodule
