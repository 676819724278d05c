module daltwin_logic #(parameter int AcquireWaitCycles = 96) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        good,

  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_we,
  output logic [15:0] bus_rdata,

  output logic        en,
  output logic        bypass,
  output logic        preset,
  output logic [1:0]  tap,
  output logic [4:0]  band,
  output logic [5:0]  trim,
  output logic [1:0]  ratio,
  output logic        dual
);

  localparam int CountBits = 12;

  logic                 rst_ref_n;
  logic [CountBits-1:0] fb_gray;
  logic [CountBits-1:0] fb_count;

  logic                 enable;
  logic                 dual_request;
  logic                 start;
  logic                 band_override_enable;
  logic                 trim_override_enable;
  logic [4:0]           band_override;
  logic [5:0]           trim_override;

  logic                 run;
  logic                 locked;
  logic                 cal_done;
  logic                 cal_fail;
  logic                 loss_of_lock;
  logic [3:0]           state_code;
  logic [CountBits-1:0] last_count;

  reset_sync ref_reset (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_ref_n)
  );

  // fb_clk domain
  fb_counter #(.Width(CountBits)) counter (
    .fb_clk(fb_clk),
    .rst_n (rst_n),
    .gray  (fb_gray)
  );

  count_sync #(.Width(CountBits)) crossing (
    .clk  (ref_clk),
    .rst_n(rst_ref_n),
    .gray (fb_gray),
    .count(fb_count)
  );

  registers #(.Width(CountBits)) regs (
    .clk                 (ref_clk),
    .rst_n               (rst_ref_n),
    .bus_addr            (bus_addr),
    .bus_wdata           (bus_wdata),
    .bus_we              (bus_we),
    .bus_rdata           (bus_rdata),
    .enable              (enable),
    .dual_request        (dual_request),
    .ratio               (ratio),
    .start               (start),
    .band_override_enable(band_override_enable),
    .trim_override_enable(trim_override_enable),
    .band_override       (band_override),
    .trim_override       (trim_override),
    .locked              (locked),
    .loss_of_lock        (loss_of_lock),
    .cal_done            (cal_done),
    .cal_fail            (cal_fail),
    .state_code          (state_code),
    .last_count          (last_count),
    .en                  (en),
    .bypass              (bypass),
    .preset              (preset),
    .tap                 (tap),
    .band                (band),
    .trim                (trim),
    .dual                (dual)
  );

  sequencer #(
    .Width            (CountBits),
    .AcquireWaitCycles(AcquireWaitCycles)
  ) control (
    .clk                 (ref_clk),
    .rst_n               (rst_ref_n),
    .enable              (enable),
    .start               (start),
    .band_override_enable(band_override_enable),
    .band_override       (band_override),
    .trim_override_enable(trim_override_enable),
    .trim_override       (trim_override),
    .fb_count            (fb_count),
    .locked              (locked),
    .run                 (run),
    .en                  (en),
    .bypass              (bypass),
    .preset              (preset),
    .tap                 (tap),
    .band                (band),
    .trim                (trim),
    .cal_done            (cal_done),
    .cal_fail            (cal_fail),
    .loss_of_lock        (loss_of_lock),
    .state_code          (state_code),
    .last_count          (last_count)
  );

  lock_detector #(.Width(CountBits)) detector (
    .clk         (ref_clk),
    .rst_n       (rst_ref_n),
    .run         (run),
    .dual_request(dual_request),
    .good        (good),
    .fb_count    (fb_count),
    .dual        (dual),
    .locked      (locked)
  );

endmodule
