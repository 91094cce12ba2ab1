// -----------------------------------------------------------------------------
// posqua_ctrl.sv : Posqua calibration, lock detection and standby control
// -----------------------------------------------------------------------------

// The helper modules sit in this file so that the flow reads one source.
/* verilator lint_off DECLFILENAME */

// two-flop synchroniser with asynchronous clear
module posqua_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule

// FB-domain counters: Gray count of FB rising edges and its half-period copy
module posqua_fb_counter #(
  parameter int WIDTH = 12
) (
  input  logic             fb,
  input  logic             rst_n,
  output logic [WIDTH-1:0] rise_gray,
  output logic [WIDTH-1:0] half_gray
);
  logic [1:0]       fb_reset;
  logic             fb_rst_n;
  logic [WIDTH-1:0] rise_binary;

  // reset released on FB, so a stopped FB holds the counters cleared
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset <= 2'b00;
    else        fb_reset <= {fb_reset[0], 1'b1};
  assign fb_rst_n = fb_reset[1];

  always_comb begin
    rise_binary[WIDTH-1] = rise_gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      rise_binary[i] = rise_binary[i+1] ^ rise_gray[i];
  end

  // counted in Gray so that an asynchronous sample is off by one at most
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) rise_gray <= '0;
    else           rise_gray <= (rise_binary + 1'b1) ^ ((rise_binary + 1'b1) >> 1);

  // copied half an FB period later, where div16's state is near 8
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) half_gray <= '0;
    else           half_gray <= rise_gray;
endmodule

/* verilator lint_on DECLFILENAME */

module posqua_ctrl #(
  // code x dcount for f_c near 3.9 MHz with the pump's measured gain, g_pd 0.94 to 1.05 (model bench)
  parameter int K_TARGET = 11000,
  parameter int BIAS_CYCLES   = 32,      // 0.51 us of REF/2
  parameter int START_CYCLES  = 16,      // qvco amplitude before RSTB
  parameter int SETTLE_CYCLES = 32,      // 0.51 us after every switch
  parameter int SEARCH_HALF   = 128,     // 256 REF cycles a band window
  parameter int TRIM_HALF     = 1024,    // 2048 REF cycles a trim window
  parameter int LOCK_HALF     = 512,     // 1024 REF cycles a lock window
  parameter int LOCK_WINDOWS  = 8,
  parameter int MASK_CYCLES   = 313,     // 5.0 us
  parameter int WAKE_DEFAULT  = 16,      // 256 ns: t_wake 232 ns at ss_hot, 10% more
  parameter int FB_TIMEOUT    = 64,
  parameter int SEARCH_LIMIT  = 64,      // 62.5 MHz from 4.000 GHz
  parameter int FOLLOW_LIMIT  = 16       // GATE2 follows in 3 ns; 256 ns means no CLK
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        lockwin,
  output logic        gate,      // count gate, to cap16
  input  logic        gate2,     // the gate retimed into div16's clock by cap16
  input  logic [3:0]  cap,       // div16's state captured by cap16 at GATE2's edges

  output logic        bus_clk,
  input  logic        bus_write,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  output logic        pd_n,
  output logic        pd,
  output logic        en,
  output logic        rstb,
  output logic        cal,
  output logic        calsel1,
  output logic        calsel0,
  output logic [4:0]  band,
  output logic [4:0]  code
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam logic [15:0] SEARCH_TARGET = 16'(16 * 2 * SEARCH_HALF);
  localparam logic [11:0] LOCK_TARGET = 12'(2 * LOCK_HALF);
  localparam logic [21:0] K_VALUE = 22'(K_TARGET);

  typedef enum logic [3:0] {
    S_OFF     = 4'd0,
    S_BIAS    = 4'd1,
    S_VCO     = 4'd2,
    S_SEARCH  = 4'd3,
    S_CHECK   = 4'd4,
    S_TRIM_A  = 4'd5,
    S_TRIM_B  = 4'd6,
    S_CODE    = 4'd7,
    S_CLOSE   = 4'd8,
    S_TRACK   = 4'd9,
    S_STOP    = 4'd10,
    S_STANDBY = 4'd11,
    S_WAKE    = 4'd12,
    S_FAIL    = 4'd13
  } state_t;

  typedef enum logic [1:0] {
    CAUSE_NONE    = 2'd0,
    CAUSE_BRACKET = 2'd1,
    CAUSE_CODE    = 2'd2,
    CAUSE_NO_FB   = 2'd3
  } cause_t;

  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_BAND   = 4'h1;
  localparam logic [3:0] A_CODE   = 4'h2;
  localparam logic [3:0] A_STATUS = 4'h3;
  localparam logic [3:0] A_CODES  = 4'h4;
  localparam logic [3:0] A_COUNTA = 4'h5;
  localparam logic [3:0] A_COUNTB = 4'h6;
  localparam logic [3:0] A_SEARCH = 4'h7;
  localparam logic [3:0] A_DELTA  = 4'h8;
  localparam logic [3:0] A_WAKE   = 4'h9;
  localparam logic [3:0] A_EVENTS = 4'hA;

  // ---------------------------------------------------------------------------
  // REF/2 clock and resets
  // ---------------------------------------------------------------------------
  logic       clk;
  logic [1:0] reset_sync;
  logic       rst2_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) clk <= 1'b0;
    else        clk <= ~clk;
  assign bus_clk = clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  assign rst2_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Frequency count: FB counts copied at GATE2's edges beside cap16's state
  // ---------------------------------------------------------------------------
  logic [11:0] rise_gray, half_gray;
  logic [11:0] rise_sample, fb_rise;
  logic [11:0] open_rise, open_half, close_rise, close_half;
  logic [11:0] word_rise, word_half;
  logic        gate2_sample;
  logic [3:0]  cap_sample;
  logic [11:0] fb_whole;
  logic [15:0] cycles_now;

  posqua_fb_counter #(.WIDTH(12)) fb_counter (
    .fb(fb), .rst_n(rst_n), .rise_gray(rise_gray), .half_gray(half_gray));

  // both FB counts copied at each edge of GATE2; cap16 holds the state that
  // stood at the CLK edge that moved it, and FB moves at least three CLK
  // cycles away from the states at which each copy is read
  always_ff @(posedge gate2 or negedge rst_n)
    if (!rst_n) begin
      open_rise <= '0;
      open_half <= '0;
    end else begin
      open_rise <= rise_gray;
      open_half <= half_gray;
    end

  always_ff @(negedge gate2 or negedge rst_n)
    if (!rst_n) begin
      close_rise <= '0;
      close_half <= '0;
    end else begin
      close_rise <= rise_gray;
      close_half <= half_gray;
    end

  // the running FB count, for the FB check and the lock windows
  posqua_sync #(.WIDTH(12)) fb_sync (
    .clk(clk), .rst_n(rst2_n), .d(rise_gray), .q(rise_sample));

  // GATE2, the copies of the edge that GATE last asked for and the captured
  // state; read only once GATE2 has followed GATE for two cycles, so that
  // all of them have stood still for a whole cycle before the first flop
  posqua_sync #(.WIDTH(29)) word_sync (
    .clk(clk), .rst_n(rst2_n),
    .d({gate2, gate ? open_rise : close_rise, gate ? open_half : close_half, cap}),
    .q({gate2_sample, word_rise, word_half, cap_sample}));

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int i = 10; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // The rising count moves just after div16's state wraps to 0, the copy
  // just after it passes 8: near the wrap the copy is read, plus one once
  // the wrap has passed, so 16 x FB count + state is one coherent word.
  always_comb begin
    fb_rise = gray_to_binary(rise_sample);
    if (cap_sample >= 4'd4 && cap_sample <= 4'd11) fb_whole = gray_to_binary(word_rise);
    else if (cap_sample <= 4'd3)                   fb_whole = gray_to_binary(word_half) + 12'd1;
    else                                           fb_whole = gray_to_binary(word_half);
    cycles_now = {fb_whole, cap_sample};
  end

  // ---------------------------------------------------------------------------
  // LOCKWIN capture: four set-dominant latches in rotation
  // ---------------------------------------------------------------------------
  // A latch is armed for one REF/2 period, held for one more so that a set
  // near the disarming edge has a whole period to settle, then read and
  // cleared before it is armed again, so no pulse that sets a latch is lost.
  logic [1:0] arm;
  logic [3:0] lockwin_latch;
  logic [3:0] lockwin_set;
  logic       lockwin_flag;
  logic [7:0] lockwin_history;
  logic [3:0] lockwin_recent;

  always_comb
    for (int i = 0; i < 4; i++) lockwin_set[i] = lockwin && (arm == 2'(i));

  for (genvar i = 0; i < 4; i++) begin : g_lockwin
    logic latch, load;
    // Set and reset share one asynchronous load, as the flow's reader takes
    // one; reset loads 0, so rst2_n is also read as data here.
    assign load = lockwin_set[i] || !rst2_n;
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge clk or posedge load)
      if (load)                  latch <= rst2_n;
      else if (arm == 2'(i + 2)) latch <= 1'b0;
    /* verilator lint_on SYNCASYNCNET */
    assign lockwin_latch[i] = latch;
  end

  always_ff @(posedge clk or negedge rst2_n)
    if (!rst2_n) begin
      arm             <= 2'd0;
      lockwin_flag    <= 1'b0;
      lockwin_history <= '0;
    end else begin
      arm             <= arm + 2'd1;
      lockwin_flag    <= lockwin_latch[arm - 2'd1];
      lockwin_history <= {lockwin_history[6:0], lockwin_flag};
    end

  always_comb begin
    lockwin_recent = '0;
    for (int i = 0; i < 8; i++) lockwin_recent = lockwin_recent + 4'(lockwin_history[i]);
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic        reg_enable, reg_standby, reg_manual_band, reg_manual_code, reg_lol_enable;
  logic [4:0]  reg_band, reg_code;
  logic [7:0]  reg_wake;
  logic        start;
  logic        refused;

  always_ff @(posedge clk or negedge rst2_n)
    if (!rst2_n) begin
      reg_enable      <= 1'b0;
      reg_standby     <= 1'b0;
      reg_manual_band <= 1'b0;
      reg_manual_code <= 1'b0;
      reg_lol_enable  <= 1'b0;
      reg_band        <= 5'd16;
      reg_code        <= 5'd16;
      reg_wake        <= 8'(WAKE_DEFAULT);
      start           <= 1'b0;
      refused         <= 1'b0;
    end else begin
      start <= 1'b0;
      if (bus_write) begin
        unique case (bus_addr)
          A_CTRL: begin
            reg_enable      <= bus_wdata[0];
            reg_standby     <= bus_wdata[1];
            start           <= bus_wdata[2];
            reg_manual_band <= bus_wdata[3];
            reg_manual_code <= bus_wdata[4];
            reg_lol_enable  <= bus_wdata[5];
            if (bus_wdata[2]) refused <= 1'b0;
          end
          A_BAND:
            if (bus_wdata > 16'd31) refused <= 1'b1;
            else                    reg_band <= bus_wdata[4:0];
          // code 0 would open the loop
          A_CODE:
            if (bus_wdata == 16'd0 || bus_wdata > 16'd31) refused <= 1'b1;
            else                                          reg_code <= bus_wdata[4:0];
          A_WAKE:
            if (bus_wdata == 16'd0 || bus_wdata > 16'd255) refused <= 1'b1;
            else                                           reg_wake <= bus_wdata[7:0];
          default:
            refused <= 1'b1;
        endcase
      end
    end

  // ---------------------------------------------------------------------------
  // Measurement: settle, then count over a window of REF/2 cycles
  // ---------------------------------------------------------------------------
  logic        measure_start, measure_done, measure_busy;
  logic [10:0] measure_half;
  logic [10:0] measure_timer;
  logic        measure_settling, measure_closing, measure_opened;
  logic [1:0]  follow;
  logic [15:0] cycles_first, measure_count;
  logic [11:0] fb_first, measure_fb;

  // The gate is open for measure_half cycles; the word is taken at each end
  // once GATE2 has followed for two cycles (follow = 2). A gate that GATE2
  // does not follow within FOLLOW_LIMIT cycles (no CLK) counts 0.
  always_ff @(posedge clk or negedge rst2_n)
    if (!rst2_n) begin
      measure_busy     <= 1'b0;
      measure_settling <= 1'b0;
      measure_closing  <= 1'b0;
      measure_opened   <= 1'b0;
      measure_timer    <= '0;
      measure_done     <= 1'b0;
      gate             <= 1'b0;
      follow           <= '0;
      cycles_first     <= '0;
      fb_first         <= '0;
      measure_count    <= '0;
      measure_fb       <= '0;
    end else begin
      measure_done <= 1'b0;
      if (gate2_sample != gate) follow <= '0;
      else if (follow != 2'd3)  follow <= follow + 2'd1;
      if (measure_start) begin
        measure_busy     <= 1'b1;
        measure_settling <= 1'b1;
        measure_closing  <= 1'b0;
        measure_opened   <= 1'b0;
        measure_timer    <= 11'(SETTLE_CYCLES);
        gate             <= 1'b0;
        follow           <= '0;
      end else if (measure_busy) begin
        if (measure_settling) begin
          if (measure_timer != 0) begin
            measure_timer <= measure_timer - 11'd1;
          end else begin
            measure_settling <= 1'b0;
            measure_timer    <= measure_half - 11'd1;
            gate             <= 1'b1;
            follow           <= '0;
            fb_first         <= fb_rise;
          end
        end else if (!measure_closing) begin
          if (follow == 2'd2 && !measure_opened) begin
            measure_opened <= 1'b1;
            cycles_first   <= cycles_now;
          end
          if (measure_timer != 0) begin
            measure_timer <= measure_timer - 11'd1;
          end else begin
            measure_closing <= 1'b1;
            measure_timer   <= 11'(FOLLOW_LIMIT);
            gate            <= 1'b0;
            follow          <= '0;
          end
        end else if (follow == 2'd2 || measure_timer == 0) begin
          measure_busy  <= 1'b0;
          measure_done  <= 1'b1;
          measure_count <= (follow == 2'd2 && measure_opened) ? cycles_now - cycles_first : 16'd0;
          measure_fb    <= fb_rise - fb_first;
        end else begin
          measure_timer <= measure_timer - 11'd1;
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  state_t      state;
  logic [8:0]  timer;
  logic [4:0]  band_now, code_now;
  logic [4:0]  band_bit;
  logic [2:0]  check_step;
  logic [4:0]  best_band;
  logic [15:0] best_error, search_count;
  logic        seen_above, seen_below;
  logic [15:0] count_a, count_b;
  logic [15:0] delta_count;
  logic [4:0]  code_trial;
  logic [2:0]  code_step;
  logic        en_request, cal_request, rstb_request;
  logic [1:0]  calsel;
  logic        locked, lol, cal_fail, clamped, retried, need_cal;
  logic        en_held, cal_held;
  cause_t      cause;
  logic [3:0]  good_windows;
  logic [9:0]  lock_timer;
  logic        lock_waiting;
  logic [11:0] lock_first;
  logic [11:0] lock_delta;
  logic [8:0]  mask_timer;
  logic        lol_armed;
  logic        window_lockwin;
  logic [7:0]  lol_events;
  logic [15:0] search_error;
  logic [21:0] product;
  logic [22:0] product_half;
  logic        calibrating;
  logic [4:0]  code_out;
  logic [11:0] window_delta;
  logic        window_end, window_good, loss;

  assign calibrating = (state == S_VCO) || (state == S_SEARCH) || (state == S_CHECK) ||
                       (state == S_TRIM_A) || (state == S_TRIM_B) || (state == S_CODE);

  // lock window: |dN| <= 1 at FB rate and no LOCKWIN
  always_comb begin
    window_end   = (state == S_TRACK || state == S_FAIL) && !lock_waiting && lock_timer == 0;
    window_delta = fb_rise - lock_first - LOCK_TARGET;
    window_good  = (window_delta + 12'd1) <= 12'd2 && !window_lockwin && !lockwin_flag;
    loss         = (locked || lol_armed) &&
                   ((window_end && (window_delta + 12'd1) > 12'd2) || lockwin_recent >= 4'd2);
  end

  // distance of the last band count from 4.000 GHz
  always_comb
    search_error = (measure_count > SEARCH_TARGET) ? measure_count - SEARCH_TARGET
                                                   : SEARCH_TARGET - measure_count;

  // code x dcount against K_TARGET, and the half step above the code
  always_comb begin
    product      = 22'(code_trial) * 22'(delta_count);
    product_half = 23'({code_now, 1'b1}) * 23'(delta_count);
  end

  always_ff @(posedge clk or negedge rst2_n)
    if (!rst2_n) begin
      state          <= S_OFF;
      timer          <= '0;
      band_now       <= 5'd16;
      code_now       <= 5'd16;
      code_out       <= 5'd16;
      band_bit       <= '0;
      check_step     <= '0;
      best_band      <= '0;
      best_error     <= '0;
      seen_above     <= 1'b0;
      seen_below     <= 1'b0;
      search_count   <= '0;
      count_a        <= '0;
      count_b        <= '0;
      delta_count    <= '0;
      code_trial     <= '0;
      code_step      <= '0;
      en_request     <= 1'b0;
      cal_request    <= 1'b0;
      calsel         <= 2'b00;
      pd_n           <= 1'b0;
      pd             <= 1'b1;
      rstb_request   <= 1'b0;
      locked         <= 1'b0;
      lol            <= 1'b0;
      cal_fail       <= 1'b0;
      clamped        <= 1'b0;
      retried        <= 1'b0;
      need_cal       <= 1'b0;
      en_held        <= 1'b0;
      cal_held       <= 1'b0;
      cause          <= CAUSE_NONE;
      good_windows   <= '0;
      lock_timer     <= '0;
      lock_waiting   <= 1'b0;
      lock_first     <= '0;
      lock_delta     <= '0;
      mask_timer     <= '0;
      lol_armed      <= 1'b0;
      window_lockwin <= 1'b0;
      lol_events     <= '0;
      measure_start  <= 1'b0;
      measure_half   <= '0;
    end else begin
      measure_start <= 1'b0;
      if (timer != 0) timer <= timer - 9'd1;

      // manual codes reach the analog only while unlocked or in standby
      if ((state == S_OFF || state == S_TRACK || state == S_FAIL || state == S_STANDBY) &&
          (!locked || state == S_STANDBY)) begin
        if (reg_manual_band) band_now <= reg_band;
        if (reg_manual_code) code_out <= reg_code;
      end

      // power down, start command and standby take precedence
      if (!reg_enable) begin
        state       <= S_OFF;
        en_request  <= 1'b0;
        cal_request <= 1'b0;
        pd          <= 1'b1;
        pd_n        <= 1'b0;
        rstb_request <= 1'b0;
        locked      <= 1'b0;
      end else if (start) begin
        state       <= S_BIAS;
        timer       <= 9'(BIAS_CYCLES);
        pd_n        <= 1'b1;
        pd          <= 1'b1;
        rstb_request <= 1'b0;
        en_request  <= 1'b0;
        cal_request <= 1'b0;
        locked      <= 1'b0;
        lol         <= 1'b0;
        cal_fail    <= 1'b0;
        clamped     <= 1'b0;
        retried     <= 1'b0;
        need_cal    <= 1'b0;
        cause       <= CAUSE_NONE;
        // a failed calibration after it must not judge the old lock
        lol_armed   <= 1'b0;
        mask_timer  <= '0;
      end else if (reg_standby && state != S_OFF && state != S_STOP && state != S_STANDBY) begin
        // EN low first; PD follows once EN has fallen on REF
        state      <= S_STOP;
        timer      <= 9'd2;
        en_request <= 1'b0;
        locked     <= 1'b0;
        // a standby during a wake keeps what the first standby found
        if (state != S_WAKE) begin
          en_held  <= en_request;
          cal_held <= cal_request;
        end
        if (calibrating || state == S_BIAS || state == S_CLOSE) need_cal <= 1'b1;
      end else begin
        unique case (state)
          S_OFF: ;

          S_BIAS:
            if (timer == 0) begin
              state       <= S_VCO;
              timer       <= 9'(START_CYCLES);
              pd          <= 1'b0;
              cal_request <= 1'b1;
              calsel      <= 2'b00;
              band_now    <= reg_manual_band ? reg_band : 5'd16;
            end

          // RSTB released after the amplitude has built, then FB must run
          S_VCO:
            if (timer == 0 && !rstb_request) begin
              rstb_request <= 1'b1;
              timer        <= 9'(FB_TIMEOUT);
              lock_first   <= fb_rise;
            end else if (rstb_request && fb_rise != lock_first) begin
              if (reg_manual_band && reg_manual_code) begin
                state    <= S_CLOSE;
                code_now <= reg_code;
              end else if (reg_manual_band) begin
                state         <= S_TRIM_A;
                calsel        <= 2'b01;
                measure_half  <= 11'(TRIM_HALF);
                measure_start <= 1'b1;
              end else begin
                state         <= S_SEARCH;
                band_bit      <= 5'b10000;
                band_now      <= 5'b10000;
                measure_half  <= 11'(SEARCH_HALF);
                measure_start <= 1'b1;
              end
            end else if (rstb_request && timer == 0) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
              cause    <= CAUSE_NO_FB;
            end

          // binary search: a count above target keeps the bit (more C)
          S_SEARCH:
            if (measure_done) begin
              if (measure_fb == 0) begin
                state    <= S_FAIL;
                cal_fail <= 1'b1;
                cause    <= CAUSE_NO_FB;
              end else begin
                if (measure_count <= SEARCH_TARGET) band_now <= band_now & ~band_bit;
                if (band_bit == 5'b00001) begin
                  state      <= S_CHECK;
                  check_step <= 3'd0;
                  best_error <= 16'hFFFF;
                  seen_above <= 1'b0;
                  seen_below <= 1'b0;
                end else begin
                  band_bit      <= band_bit >> 1;
                  band_now      <= (measure_count <= SEARCH_TARGET ? band_now & ~band_bit
                                                                   : band_now) | (band_bit >> 1);
                  measure_start <= 1'b1;
                end
              end
            end

          // the result and both neighbours, nearest to 4.000 GHz wins
          S_CHECK:
            if (check_step == 3'd0) begin
              best_band  <= band_now;
              check_step <= 3'd1;
              if (band_now != 0) band_now <= band_now - 5'd1;
              measure_start <= 1'b1;
            end else if (measure_done) begin
              if (search_error < best_error) begin
                best_error   <= search_error;
                search_count <= measure_count;
                best_band    <= band_now;
              end
              // A count has one count of quantisation: the target and one
              // above it lie either side of the search's threshold and can
              // read as each other in another window, so either counts as
              // both sides. A band that the search read above (or below)
              // then counts on that side here too.
              if (measure_count >= SEARCH_TARGET)         seen_above <= 1'b1;
              if (measure_count <= SEARCH_TARGET + 16'd1) seen_below <= 1'b1;
              if (check_step == 3'd3 || band_now == 5'd31) begin
                check_step <= 3'd4;
                band_now   <= (search_error < best_error) ? band_now : best_band;
              end else begin
                check_step    <= check_step + 3'd1;
                band_now      <= band_now + 5'd1;
                measure_start <= 1'b1;
              end
            end else if (check_step == 3'd4) begin
              // bracketed: counts on both sides of 4.000 GHz among the three,
              // the target and one above it on both
              if (best_error > 16'(SEARCH_LIMIT) || !seen_above || !seen_below) begin
                state    <= S_FAIL;
                cal_fail <= 1'b1;
                cause    <= CAUSE_BRACKET;
              end else if (reg_manual_code) begin
                state    <= S_CLOSE;
                code_now <= reg_code;
              end else begin
                state         <= S_TRIM_A;
                calsel        <= 2'b01;
                measure_half  <= 11'(TRIM_HALF);
                measure_start <= 1'b1;
              end
            end

          S_TRIM_A:
            if (measure_done) begin
              count_a       <= measure_count;
              state         <= S_TRIM_B;
              calsel        <= 2'b10;
              measure_start <= 1'b1;
            end

          S_TRIM_B:
            if (measure_done) begin
              count_b     <= measure_count;
              delta_count <= measure_count - count_a;
              calsel      <= 2'b00;
              if (measure_count <= count_a || measure_fb == 0) begin
                state    <= S_FAIL;
                cal_fail <= 1'b1;
                cause    <= cause_t'((measure_fb == 0) ? CAUSE_NO_FB : CAUSE_CODE);
                code_now <= 5'd31;
                clamped  <= 1'b1;
              end else begin
                state      <= S_CODE;
                code_now   <= 5'd0;
                code_trial <= 5'b10000;
                code_step  <= 3'd0;
              end
            end

          // five steps: the largest code whose product stays within K_TARGET
          S_CODE:
            if (code_step < 3'd5) begin
              if (product <= K_VALUE) code_now <= code_trial;
              code_trial <= ((product <= K_VALUE) ? code_trial : code_now) | (5'b01000 >> code_step);
              code_step  <= code_step + 3'd1;
            end else begin
              // then the nearer of the code and the next one up
              if (code_now != 5'd31 && product_half < {K_VALUE, 1'b0}) begin
                code_now <= code_now + 5'd1;
              end else if (code_now == 5'd31 && product_half < {K_VALUE, 1'b0}) begin
                clamped  <= 1'b1;
                cal_fail <= 1'b1;
                cause    <= CAUSE_CODE;
              end
              if (code_now == 5'd0 && product_half >= {K_VALUE, 1'b0}) begin
                code_now <= 5'd1;
                clamped  <= 1'b1;
                cal_fail <= 1'b1;
                cause    <= CAUSE_CODE;
              end
              state <= S_CLOSE;
            end

          // div16 restarted: RSTB arms its release on a REF falling edge,
          // where CAL falls; EN follows one REF period later, before the
          // first FB edge (see the output registers)
          S_CLOSE:
            if (rstb_request) begin
              rstb_request <= 1'b0;
              timer        <= 9'd2;
              code_out     <= code_now;
            end else if (timer == 0) begin
              rstb_request <= 1'b1;
              cal_request  <= 1'b0;
              calsel       <= 2'b00;
              en_request   <= 1'b1;
              state        <= state_t'(cal_fail ? S_FAIL : S_TRACK);
              lock_waiting <= 1'b1;
              lock_first   <= fb_rise;
              lock_timer   <= '0;
              good_windows <= '0;
              mask_timer   <= 9'(MASK_CYCLES);
              lol_armed    <= 1'b0;
            end

          S_TRACK, S_FAIL: begin
            if (mask_timer != 0) mask_timer <= mask_timer - 9'd1;
            if (mask_timer == 9'd1) lol_armed <= 1'b1;
            if (lockwin_flag) window_lockwin <= 1'b1;

            // windows count only while the loop is closed (EN high, CAL
            // low), from the first FB edge after EN: an open loop near
            // 4 GHz would otherwise read as locked
            if (!en || cal) begin
              lock_waiting <= 1'b1;
              lock_first   <= fb_rise;
              good_windows <= '0;
            end else if (lock_waiting) begin
              if (fb_rise != lock_first) begin
                lock_waiting   <= 1'b0;
                lock_first     <= fb_rise;
                lock_timer     <= 10'(LOCK_HALF - 1);
                window_lockwin <= 1'b0;
              end
            end else if (lock_timer != 0) begin
              lock_timer <= lock_timer - 10'd1;
            end else begin
              lock_first     <= fb_rise;
              lock_timer     <= 10'(LOCK_HALF - 1);
              window_lockwin <= 1'b0;
              lock_delta     <= window_delta;
              if (window_good) begin
                if (good_windows != 4'(LOCK_WINDOWS)) good_windows <= good_windows + 4'd1;
                if (good_windows == 4'(LOCK_WINDOWS - 1)) locked <= 1'b1;
              end else begin
                good_windows <= '0;
              end
            end

            // loss reported once; judged again only after a new lock
            if (loss) begin
              locked       <= 1'b0;
              lol_armed    <= 1'b0;
              mask_timer   <= '0;
              good_windows <= '0;
              lol          <= 1'b1;
              lol_events   <= lol_events + 8'd1;
              if (reg_lol_enable && !retried && state == S_TRACK) begin
                retried     <= 1'b1;
                state       <= S_VCO;
                timer       <= 9'(FB_TIMEOUT);
                en_request  <= 1'b0;
                cal_request <= 1'b1;
                calsel      <= 2'b00;
                lock_first  <= fb_rise;
              end
            end
          end

          S_STOP:
            if (timer == 0) begin
              state <= S_STANDBY;
              pd           <= 1'b1;
              rstb_request <= 1'b0;
              cal_request  <= 1'b0;
            end

          S_STANDBY:
            if (!reg_standby) begin
              state <= S_WAKE;
              pd    <= 1'b0;
              timer <= 9'(reg_wake);
            end

          // RSTB armed on a REF falling edge, EN one REF period later
          S_WAKE:
            if (timer == 0) begin
              if (need_cal) begin
                need_cal    <= 1'b0;
                state       <= S_VCO;
                timer       <= '0;
                cal_request <= 1'b1;
                calsel      <= 2'b00;
              end else begin
                // EN and CAL as standby found them: a failed calibration
                // stays open, and only a closed loop is judged for loss
                rstb_request <= 1'b1;
                en_request   <= en_held;
                cal_request  <= cal_held;
                state        <= state_t'(cal_fail ? S_FAIL : S_TRACK);
                lock_waiting <= 1'b1;
                lock_first   <= fb_rise;
                good_windows <= '0;
                mask_timer   <= en_held ? 9'(MASK_CYCLES) : 9'd0;
                lol_armed    <= 1'b0;
              end
            end

          default: state <= S_OFF;
        endcase
      end
    end

  // ---------------------------------------------------------------------------
  // Outputs and register read
  // ---------------------------------------------------------------------------
  // EN, CAL and RSTB's release move on a REF falling edge, between two
  // compared edges. RSTB only arms the release: div16's release flop
  // (cap16's ckd) takes the next REF rising edge, and FB's first edge
  // lands on the REF edge after that. EN therefore rises one REF period
  // after the arm, past the REF edge taken and before FB's first edge.
  logic rstb_armed;

  always_ff @(negedge ref_clk or negedge rst2_n)
    if (!rst2_n) begin
      en         <= 1'b0;
      cal        <= 1'b0;
      rstb_armed <= 1'b0;
    end else begin
      en         <= en_request && rstb_armed;
      cal        <= cal_request;
      rstb_armed <= rstb_request;
    end

  // rises on the falling edge, falls with the request (no glitch: the
  // request is steady high whenever the armed copy moves up)
  assign rstb = rstb_request && rstb_armed;

  assign calsel1 = calsel[1];
  assign calsel0 = calsel[0];
  assign band    = band_now;
  assign code    = code_out;

  always_ff @(posedge clk or negedge rst2_n)
    if (!rst2_n) bus_rdata <= '0;
    else
      unique case (bus_addr)
        A_CTRL:   bus_rdata <= {10'd0, reg_lol_enable, reg_manual_code, reg_manual_band,
                                1'b0, reg_standby, reg_enable};
        A_BAND:   bus_rdata <= {11'd0, reg_band};
        A_CODE:   bus_rdata <= {11'd0, reg_code};
        A_STATUS: bus_rdata <= {4'd0, cause, retried, refused, clamped, cal_fail, lol, locked, state};
        A_CODES:  bus_rdata <= {3'd0, code_out, 3'd0, band_now};
        A_COUNTA: bus_rdata <= count_a;
        A_COUNTB: bus_rdata <= count_b;
        A_SEARCH: bus_rdata <= search_count;
        A_DELTA:  bus_rdata <= {{4{lock_delta[11]}}, lock_delta};
        A_WAKE:   bus_rdata <= {8'd0, reg_wake};
        A_EVENTS: bus_rdata <= {8'd0, lol_events};
        default:  bus_rdata <= 16'd0;
      endcase
endmodule
