module registers #(parameter int Width = 12) (
  input  logic             clk,
  input  logic             rst_n,

  input  logic [2:0]       bus_addr,
  // verilator lint_off UNUSEDSIGNAL
  input  logic [15:0]      bus_wdata,
  // verilator lint_on UNUSEDSIGNAL
  input  logic             bus_we,
  output logic [15:0]      bus_rdata,

  output logic             enable,
  output logic             dual_request,
  output logic [1:0]       ratio,
  output logic             start,
  output logic             band_override_enable,
  output logic             trim_override_enable,
  output logic [4:0]       band_override,
  output logic [5:0]       trim_override,

  input  logic             locked,
  input  logic             loss_of_lock,
  input  logic             cal_done,
  input  logic             cal_fail,
  input  logic [3:0]       state_code,
  input  logic [Width-1:0] last_count,
  input  logic             en,
  input  logic             bypass,
  input  logic             preset,
  input  logic [1:0]       tap,
  input  logic [4:0]       band,
  input  logic [5:0]       trim,
  input  logic             dual
);

  localparam logic [2:0] Control      = 3'd0;
  localparam logic [2:0] BandOverride = 3'd1;
  localparam logic [2:0] TrimOverride = 3'd2;
  localparam logic [2:0] Status       = 3'd3;
  localparam logic [2:0] Count        = 3'd4;
  localparam logic [2:0] Codes        = 3'd5;

  logic [15:0] read_value;

  always_comb begin
    case (bus_addr)
      Control:      read_value = {9'd0, trim_override_enable, band_override_enable, 1'b0,
                                  ratio, dual_request, enable};
      BandOverride: read_value = {11'd0, band_override};
      TrimOverride: read_value = {10'd0, trim_override};
      Status:       read_value = {7'd0, bypass, state_code, cal_fail, cal_done, loss_of_lock, locked};
      Count:        read_value = 16'(last_count);
      Codes:        read_value = {en, dual, preset, tap, trim, band};
      default:      read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable               <= 1'b1;
      dual_request         <= 1'b1;
      ratio                <= 2'b10;
      start                <= 1'b0;
      band_override_enable <= 1'b0;
      trim_override_enable <= 1'b0;
      band_override        <= '0;
      trim_override        <= '0;
      bus_rdata            <= '0;
    end else begin
      start     <= 1'b0;
      bus_rdata <= read_value;
      if (bus_we) begin
        case (bus_addr)
          Control: begin
            enable               <= bus_wdata[0];
            dual_request         <= bus_wdata[1];
            ratio                <= bus_wdata[3:2];
            start                <= bus_wdata[4];
            band_override_enable <= bus_wdata[5];
            trim_override_enable <= bus_wdata[6];
          end
          BandOverride: band_override <= bus_wdata[4:0];
          TrimOverride: trim_override <= bus_wdata[5:0];
          default: begin
          end
        endcase
      end
    end
  end

endmodule
