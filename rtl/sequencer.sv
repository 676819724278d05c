module sequencer #(
  parameter int Width             = 12,
  parameter int AcquireWaitCycles = 96
) (
  input  logic             clk,
  input  logic             rst_n,

  input  logic             enable,
  input  logic             start,
  input  logic             band_override_enable,
  input  logic [4:0]       band_override,
  input  logic             trim_override_enable,
  input  logic [5:0]       trim_override,

  input  logic [Width-1:0] fb_count,
  input  logic             locked,
  output logic             run,

  output logic             en,
  output logic             bypass,
  output logic             preset,
  output logic [1:0]       tap,
  output logic [4:0]       band,
  output logic [5:0]       trim,

  output logic             cal_done,
  output logic             cal_fail,
  output logic             loss_of_lock,
  output logic [3:0]       state_code,
  output logic [Width-1:0] last_count
);

  localparam int PowerUpCycles        = 1024;
  localparam int BypassCycles         = PowerUpCycles / 2;
  localparam int SkipCycles           = 8;
  localparam int SearchCycles         = 128;
  localparam int GainCycles           = 1024;
  localparam int AcquireTimeoutCycles = 1024;
  localparam int TimerBits            = 11;

  localparam logic [1:0] TapMid  = 2'b00;
  localparam logic [1:0] TapLow  = 2'b01;
  localparam logic [1:0] TapHigh = 2'b10;

  typedef enum logic [3:0] {
    Reset       = 4'd0,
    PowerUp     = 4'd1,
    BandSearch  = 4'd2,
    GainMeasure = 4'd3,
    Trim        = 4'd4,
    Acquire     = 4'd5,
    Locked      = 4'd6,
    Fail        = 4'd7
  } state_t;

  state_t               state, state_next;
  logic [3:0]           step, step_next;
  logic [TimerBits-1:0] timer, timer_next;
  logic [4:0]           code, code_next;
  logic [Width-1:0]     final_low, final_low_next;
  logic [Width-1:0]     final_high, final_high_next;
  logic [Width-1:0]     neighbour_low, neighbour_low_next;
  logic [Width-1:0]     neighbour_high, neighbour_high_next;
  logic [Width-1:0]     gain_low, gain_low_next;
  logic [Width-1:0]     release_count, release_count_next;
  logic                 retried, retried_next;

  logic                 en_next;
  logic                 bypass_next;
  logic                 preset_next;
  logic [1:0]           tap_next;
  logic [4:0]           band_next;
  logic [5:0]           trim_next;
  logic                 cal_done_next;
  logic                 cal_fail_next;
  logic                 loss_next;
  logic [Width-1:0]     last_count_next;

  logic                 window_start;
  logic                 window_long;
  logic                 window_done;
  logic [Width-1:0]     window_count;

  logic                 divide_start;
  logic                 divide_done;
  logic                 divide_fail;
  logic [5:0]           divide_trim;
  logic signed [Width:0] difference;

  logic [4:0]           neighbour;
  logic [4:0]           kept;
  logic                 choice_fail;

  logic [Width-1:0]     observed;
  logic [4:0]           stepped_band;

  logic                 calibrate;
  logic                 measure_gain;
  logic [4:0]           gain_band;
  logic                 acquire;
  logic                 fail;

  count_window #(
    .Width     (Width),
    .SkipCycles(SkipCycles),
    .Short     (SearchCycles),
    .Long      (GainCycles)
  ) window (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (window_start),
    .long_window(window_long),
    .fb_count   (fb_count),
    .done       (window_done),
    .count      (window_count)
  );

  band_choice #(.Width(Width), .Target(SearchCycles)) choice (
    .final_band    (code),
    .final_low     (final_low),
    .final_high    (final_high),
    .neighbour_low (neighbour_low),
    .neighbour_high(neighbour_high),
    .neighbour_band(neighbour),
    .kept_band     (kept),
    .fail          (choice_fail)
  );

  trim_divider #(.Width(Width)) divider (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (divide_start),
    .difference(difference),
    .done      (divide_done),
    .fail      (divide_fail),
    .trim      (divide_trim)
  );

  assign difference = $signed({1'b0, window_count}) - $signed({1'b0, gain_low});

  // a timed-out Acquire with fewer fb_clk edges than reference cycles had a slow ring
  // and steps to a faster band, which is a lower code
  assign observed = fb_count - release_count;
  always_comb begin
    stepped_band = band;
    if (observed < Width'(AcquireTimeoutCycles) && band != 5'd0) begin
      stepped_band = band - 5'd1;
    end else if (observed > Width'(AcquireTimeoutCycles) && band != 5'd31) begin
      stepped_band = band + 5'd1;
    end
  end

  always_comb begin
    state_next          = state;
    step_next           = step;
    timer_next          = timer;
    code_next           = code;
    final_low_next      = final_low;
    final_high_next     = final_high;
    neighbour_low_next  = neighbour_low;
    neighbour_high_next = neighbour_high;
    gain_low_next       = gain_low;
    release_count_next  = release_count;
    retried_next        = retried;
    en_next             = en;
    preset_next         = preset;
    tap_next            = tap;
    band_next           = band;
    trim_next           = trim;
    cal_done_next       = cal_done;
    cal_fail_next       = cal_fail;
    loss_next           = loss_of_lock;
    last_count_next     = last_count;

    window_start = 1'b0;
    window_long  = 1'b0;
    divide_start = 1'b0;
    calibrate    = 1'b0;
    measure_gain = 1'b0;
    gain_band    = band;
    acquire      = 1'b0;
    fail         = 1'b0;

    if (window_done) begin
      last_count_next = window_count;
    end

    if (!enable) begin
      state_next    = Reset;
      en_next       = 1'b0;
      preset_next   = 1'b1;
      tap_next      = TapMid;
      cal_done_next = 1'b0;
    end else if (start || state == Reset) begin
      state_next    = PowerUp;
      timer_next    = '0;
      en_next       = 1'b1;
      preset_next   = 1'b1;
      tap_next      = TapMid;
      cal_done_next = 1'b0;
      cal_fail_next = 1'b0;
      loss_next     = 1'b0;
    end else begin
      case (state)
        PowerUp: begin
          timer_next = timer + 1'b1;
          if (timer == TimerBits'(PowerUpCycles - 1)) begin
            calibrate = 1'b1;
          end
        end

        BandSearch: begin
          if (window_done) begin
            window_start = 1'b1;
            if (step <= 4'd4) begin
              // binary search: keep the trial bit while the band reaches the target
              code_next = (window_count >= Width'(SearchCycles)) ? band : code;
              if (step == 4'd4) begin
                band_next = code_next;
                tap_next  = TapLow;
              end else begin
                band_next = code_next | (5'b01000 >> step);
              end
            end else if (step == 4'd5) begin
              final_low_next = window_count;
              tap_next       = TapHigh;
            end else if (step == 4'd6) begin
              final_high_next = window_count;
              band_next       = neighbour;
              tap_next        = TapLow;
            end else if (step == 4'd7) begin
              neighbour_low_next = window_count;
              tap_next           = TapHigh;
            end else begin
              neighbour_high_next = window_count;
              window_start        = 1'b0;
            end
            step_next = step + 1'b1;
          end else if (step == 4'd9) begin
            band_next = kept;
            if (choice_fail) begin
              fail = 1'b1;
            end else begin
              measure_gain = 1'b1;
              gain_band    = kept;
            end
          end
        end

        GainMeasure: begin
          if (window_done) begin
            if (step == 4'd0) begin
              gain_low_next = window_count;
              tap_next      = TapHigh;
              window_start  = 1'b1;
              window_long   = 1'b1;
              step_next     = 4'd1;
            end else begin
              state_next   = Trim;
              divide_start = 1'b1;
            end
          end
        end

        Trim: begin
          if (divide_done) begin
            if (divide_fail) begin
              fail = 1'b1;
            end else begin
              trim_next     = divide_trim;
              cal_done_next = 1'b1;
              acquire       = 1'b1;
            end
          end
        end

        Acquire: begin
          timer_next = timer + 1'b1;
          if (step == 4'd0) begin
            if (timer == TimerBits'(AcquireWaitCycles - 1)) begin
              preset_next        = 1'b0;
              step_next          = 4'd1;
              timer_next         = '0;
              release_count_next = fb_count;
            end
          end else if (locked) begin
            state_next = Locked;
          end else if (timer == TimerBits'(AcquireTimeoutCycles - 1)) begin
            if (retried) begin
              fail = 1'b1;
            end else begin
              retried_next = 1'b1;
              band_next    = stepped_band;
              acquire      = 1'b1;
            end
          end
        end

        Locked: begin
          if (!locked) begin
            loss_next = 1'b1;
            calibrate = 1'b1;
          end
        end

        default: begin
        end
      endcase
    end

    if (calibrate) begin
      cal_done_next = 1'b0;
      retried_next  = 1'b0;
      preset_next   = 1'b1;
      tap_next      = TapMid;
      if (band_override_enable) begin
        measure_gain = 1'b1;
        gain_band    = band_override;
      end else begin
        state_next   = BandSearch;
        step_next    = '0;
        code_next    = '0;
        band_next    = 5'b10000;
        window_start = 1'b1;
      end
    end

    if (measure_gain) begin
      band_next = gain_band;
      if (trim_override_enable) begin
        trim_next     = trim_override;
        cal_done_next = 1'b1;
        acquire       = 1'b1;
      end else begin
        state_next   = GainMeasure;
        step_next    = '0;
        tap_next     = TapLow;
        window_start = 1'b1;
        window_long  = 1'b1;
      end
    end

    if (acquire) begin
      state_next  = Acquire;
      step_next   = '0;
      timer_next  = '0;
      preset_next = 1'b1;
      tap_next    = TapMid;
    end

    if (fail) begin
      state_next    = Fail;
      preset_next   = 1'b1;
      tap_next      = TapMid;
      cal_fail_next = 1'b1;
    end
  end

  // run follows the next state because the lock detector must clear dual on the
  // same edge that raises preset or drops en
  assign run = (state_next == Acquire && step_next == 4'd1) || state_next == Locked;
  assign state_code = state;

  // the ring's fixed-path filter is bypassed through the first half of every power-up wait, and
  // the second half lets the switch's charge settle before the band search counts
  assign bypass_next = state_next == PowerUp && timer_next < TimerBits'(BypassCycles);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Reset;
      step           <= '0;
      timer          <= '0;
      code           <= '0;
      final_low      <= '0;
      final_high     <= '0;
      neighbour_low  <= '0;
      neighbour_high <= '0;
      gain_low       <= '0;
      release_count  <= '0;
      retried        <= 1'b0;
      en             <= 1'b0;
      bypass         <= 1'b0;
      preset         <= 1'b1;
      tap            <= TapMid;
      band           <= 5'd16;
      trim           <= 6'd16;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      loss_of_lock   <= 1'b0;
      last_count     <= '0;
    end else begin
      state          <= state_next;
      step           <= step_next;
      timer          <= timer_next;
      code           <= code_next;
      final_low      <= final_low_next;
      final_high     <= final_high_next;
      neighbour_low  <= neighbour_low_next;
      neighbour_high <= neighbour_high_next;
      gain_low       <= gain_low_next;
      release_count  <= release_count_next;
      retried        <= retried_next;
      en             <= en_next;
      bypass         <= bypass_next;
      preset         <= preset_next;
      tap            <= tap_next;
      band           <= band_next;
      trim           <= trim_next;
      cal_done       <= cal_done_next;
      cal_fail       <= cal_fail_next;
      loss_of_lock   <= loss_next;
      last_count     <= last_count_next;
    end
  end

endmodule
