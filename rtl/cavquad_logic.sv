// Start-up sequencer, integral path, calibration and registers of the cavquad clock IP.
`timescale 1ps/1ps

module cavquad_logic #(
  parameter bit          WARM           = 1'b0,
  parameter logic [4:0]  BAND0          = 5'd16,
  parameter logic [10:0] DAC0           = 11'd1024,
  parameter int          GEAR0          = 0,
  parameter int          DWELL          = 32,
  parameter logic [4:0]  N0             = 5'd16,
  parameter int          BIAS_CYCLES    = 25,     // 100 ns
  parameter int          TIMEOUT_CYCLES = 1125    // 4.5 us
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_ck,
  input  logic        early,
  input  logic        duty_hi,
  input  logic        quad_hi,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [4:0]  band,
  output logic [10:0] dac,
  output logic [4:0]  icp,
  output logic [4:0]  n,
  output logic [5:0]  dcc,
  output logic [5:0]  dly,
  output logic [1:0]  pi_i,
  output logic        chop,
  output logic        cmp_ck,
  output logic        lock,
  output logic        lol,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        settle
);

  // CONSTANTS
  localparam logic [10:0] CENTRE        = 11'd1024;
  localparam logic [10:0] RESTEP_RANGE  = 11'd731;   // 5% of fout in DAC LSBs
  localparam logic [7:0]  TARGET        = 8'd64;
  localparam logic [6:0]  LOCK_LOW      = 7'd24;     // early decisions in a balanced window
  localparam logic [6:0]  LOCK_HIGH     = 7'd40;
  localparam logic [2:0]  REVERSALS     = 3'd4;      // decision reversals that end acquisition
  localparam logic [7:0]  ACQ_LIMIT     = 8'd255;
  localparam int          RETARGET      = 7;         // 128 LSB a count, about half of one count's 1.6%
  localparam logic [1:0]  FREQ_TRIES    = 2'd3;
  localparam logic [10:0] BIAS_LAST     = 11'(BIAS_CYCLES - 1);
  localparam logic [10:0] TIMEOUT_LAST  = 11'(TIMEOUT_CYCLES - 1);
  localparam logic [15:0] KI_DEFAULT    = 16'h047A;  // shifts 10, 7, 4, 0: 4, 1/2, 1/16, 1/256 LSB

  // register addresses
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_N      = 4'h1;
  localparam logic [3:0] A_ICP    = 4'h2;
  localparam logic [3:0] A_PI     = 4'h3;
  localparam logic [3:0] A_KI01   = 4'h4;
  localparam logic [3:0] A_KI23   = 4'h5;
  localparam logic [3:0] A_DWELL  = 4'h6;
  localparam logic [3:0] A_BAND   = 4'h7;
  localparam logic [3:0] A_DACLO  = 4'h8;
  localparam logic [3:0] A_DACHI  = 4'h9;
  localparam logic [3:0] A_DCC    = 4'hA;
  localparam logic [3:0] A_DLY    = 4'hB;
  localparam logic [3:0] A_STATUS = 4'hC;
  localparam logic [3:0] A_COUNT  = 4'hD;
  localparam logic [3:0] A_STATE  = 4'hE;

  typedef enum logic [3:0] {
    S_BIAS   = 4'd0,
    S_SEARCH = 4'd1,
    S_PICK   = 4'd2,
    S_ACQ    = 4'd3,
    S_GEAR   = 4'd4,
    S_LOCK   = 4'd5,
    S_DUTY   = 4'd6,
    S_DELAY  = 4'd7,
    S_DONE   = 4'd8,
    S_HOLD   = 4'd9,
    S_FREQ   = 4'd10
  } state_t;

  localparam state_t     START_STATE = !WARM      ? S_BIAS :
                                       GEAR0 == 0 ? S_ACQ  :
                                       GEAR0 >= 3 ? S_LOCK : S_GEAR;
  localparam logic [1:0] START_GEAR  = WARM ? 2'(GEAR0) : 2'd0;
  localparam logic [4:0] START_BAND  = WARM ? BAND0 : 5'b10000;
  localparam logic [10:0] START_CODE = WARM ? DAC0 : CENTRE;

  function automatic logic [1:0] pi_default(input logic [4:0] ratio);
    if (ratio <= 5'd14)      return 2'd0;
    else if (ratio <= 5'd16) return 2'd1;
    else                     return 2'd2;
  endfunction

  // RESETS
  logic rst_clk_n;
  logic rst_div_n;

  cavquad_reset_sync u_reset_clk (.clk(clk),    .rst_n(rst_n), .rst_sync_n(rst_clk_n));
  cavquad_reset_sync u_reset_div (.clk(div_ck), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // EARLY CAPTURE
  // The falling edge gives a late StrongARM decision half a cycle to resolve, and
  // every accumulator bit then sees one settled value at the rising edge.
  logic early_fall;
  logic decision;
  logic decision_last;

  always_ff @(negedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) early_fall <= 1'b0;
    else            early_fall <= early;
  end

  // primed marks the first decision taken from a real sample, so that a warm start
  // does not step on the reset value
  logic primed;

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      decision      <= 1'b0;
      decision_last <= 1'b0;
      primed        <= 1'b0;
    end else begin
      decision      <= early_fall;
      decision_last <= decision;
      primed        <= 1'b1;
    end
  end

  // REFERENCE WATCHDOG
  logic ref_lost;
  logic ref_lost_sync;

  cavquad_watchdog u_watchdog (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .div_ck    (div_ck),
    .div_rst_n (rst_div_n),
    .ref_lost  (ref_lost)
  );

  cavquad_sync u_lost_sync (.clk(clk), .rst_n(rst_clk_n), .d(ref_lost), .q(ref_lost_sync));

  // FREQUENCY COUNT
  logic       count_start;
  logic       count_busy;
  logic       count_valid;
  logic [7:0] count;

  cavquad_count u_count (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .div_ck    (div_ck),
    .div_rst_n (rst_div_n),
    .start     (count_start),
    .busy      (count_busy),
    .valid     (count_valid),
    .count     (count)
  );

  // CONFIGURATION REGISTERS
  logic        override_band;
  logic        override_dac;
  logic        override_dcc;
  logic        override_dly;
  logic [4:0]  ratio;
  logic [4:0]  pump_code;
  logic [1:0]  pi_code;
  logic [15:0] ki;
  logic [7:0]  dwell;
  logic [4:0]  band_write;
  logic [10:0] dac_write;
  logic [5:0]  dcc_write;
  logic [5:0]  dly_write;

  logic n_ok;
  logic n_accept;
  logic n_refuse;
  logic restart;

  assign n_ok     = (wdata >= 8'd13) && (wdata <= 8'd19);
  assign n_accept = we && (addr == A_N) && n_ok;
  assign n_refuse = we && (addr == A_N) && !n_ok;
  assign restart  = n_accept || (we && (addr == A_CTRL) && wdata[0]);

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      override_band <= 1'b0;
      override_dac  <= 1'b0;
      override_dcc  <= 1'b0;
      override_dly  <= 1'b0;
      ratio         <= N0;
      pump_code     <= N0;
      pi_code       <= pi_default(N0);
      ki            <= KI_DEFAULT;
      dwell         <= 8'(DWELL);
      band_write    <= START_BAND;
      dac_write     <= START_CODE;
      dcc_write     <= 6'd32;
      dly_write     <= 6'd32;
    end else if (we) begin
      case (addr)
        A_CTRL: {override_dly, override_dcc, override_dac, override_band} <= wdata[4:1];
        A_N: if (n_ok) begin
          ratio     <= wdata[4:0];
          pump_code <= wdata[4:0];
          pi_code   <= pi_default(wdata[4:0]);
        end
        A_ICP:   pump_code        <= wdata[4:0];
        A_PI:    pi_code          <= wdata[1:0];
        A_KI01:  ki[7:0]          <= wdata;
        A_KI23:  ki[15:8]         <= wdata;
        A_DWELL: dwell            <= wdata;
        A_BAND:  band_write       <= wdata[4:0];
        A_DACLO: dac_write[7:0]   <= wdata;
        A_DACHI: dac_write[10:8]  <= wdata[2:0];
        A_DCC:   dcc_write        <= wdata[5:0];
        A_DLY:   dly_write        <= wdata[5:0];
        default: ;
      endcase
    end
  end

  // SEQUENCER STATE
  state_t      state,        state_next;
  logic [1:0]  gear,         gear_next;
  logic [10:0] wait_count,   wait_next;
  logic [10:0] timer,        timer_next;
  logic [7:0]  dwell_count,  dwell_next;
  logic [4:0]  band_seq,     band_seq_next;
  logic [2:0]  bit_index,    bit_index_next;
  logic        pick_second,  pick_second_next;
  logic [7:0]  count_first,  count_first_next;
  logic        restep_used,  restep_used_next;
  logic [2:0]  reversals,    reversals_next;
  logic        seq_request,  seq_request_next;
  logic        seq_wait,     seq_wait_next;
  logic        mon_wait,     mon_wait_next;
  logic        settle_q,     settle_next;
  logic        pump_on,      pump_next;
  logic        fail_flag,    fail_next;
  logic        lol_flag,     lol_next;
  logic        bad_write,    bad_write_next;
  logic        lock_q,       lock_next;
  logic [6:0]  track_cycles, track_cycles_next;
  logic [4:0]  run_length,   run_length_next;
  logic [5:0]  window,       window_next;
  logic [6:0]  ones,         ones_next;
  logic        count_ok,     count_ok_next;
  logic        count_fresh,  count_fresh_next;
  logic [1:0]  freq_tries,   freq_tries_next;

  // INTEGRAL PATH
  logic        acc_load;
  logic [10:0] acc_load_code;
  logic        acc_enable;
  logic [3:0]  acc_shift;
  logic [10:0] code;
  logic        acc_clamped;
  logic        recentre;
  logic        retarget;
  logic [10:0] retarget_code;

  assign acc_load      = override_dac || recentre || retarget;
  assign acc_load_code = override_dac ? dac_write : recentre ? CENTRE : retarget_code;
  assign acc_shift     = ki[{gear, 2'b00} +: 4];

  always_comb begin
    case (state)
      S_ACQ, S_GEAR, S_LOCK, S_DUTY, S_DELAY, S_DONE: acc_enable = primed;
      default:                                        acc_enable = 1'b0;
    endcase
  end

  cavquad_integral #(.RESET_CODE(START_CODE)) u_integral (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .load      (acc_load),
    .load_code (acc_load_code),
    .enable    (acc_enable),
    .down      (decision),
    .shift     (acc_shift),
    .code      (code),
    .dac       (dac),
    .clamped   (acc_clamped)
  );

  // COUNT REQUESTS
  // The frequency check starts with the gear-down, so a fresh count is ready when
  // tracking begins.
  logic tracking;
  logic checking;
  logic seq_accept;
  logic mon_accept;

  always_comb begin
    case (state)
      S_LOCK, S_DUTY, S_DELAY, S_DONE: tracking = 1'b1;
      default:                         tracking = 1'b0;
    endcase
  end

  assign checking    = tracking || (state == S_GEAR);
  assign seq_accept  = seq_request && !count_busy;
  assign mon_accept  = checking && !seq_request && !mon_wait && !count_busy;
  assign count_start = seq_accept || mon_accept;

  // COUNT-DIRECTED STEP
  // The step is about half of what a count is worth, so that it does not overshoot for a
  // DAC gain up to nearly twice the nominal one.
  logic signed [8:0]  count_error;
  logic signed [17:0] retarget_sum;

  assign count_error   = $signed({1'b0, TARGET}) - $signed({1'b0, count});
  assign retarget_sum  = $signed({7'd0, code}) + (18'(count_error) <<< RETARGET);
  assign retarget_code = (retarget_sum < 0) ? 11'd0 :
                         (retarget_sum > 18'sd2047) ? 11'h7FF : retarget_sum[10:0];

  // QUADRATURE CALIBRATION
  // done_flag is the calibration's own done, so it is kept through holdover and cleared
  // only by a restart.
  logic cal_start;
  logic cal_abort;
  logic cal_delay;
  logic cal_code_fail;
  logic done_flag;

  cavquad_qcal u_qcal (
    .clk          (clk),
    .rst_n        (rst_clk_n),
    .start        (cal_start && primed),
    .abort        (cal_abort && primed),
    .duty_hi      (duty_hi),
    .quad_hi      (quad_hi),
    .override_dcc (override_dcc),
    .override_dly (override_dly),
    .dcc_write    (dcc_write),
    .dly_write    (dly_write),
    .dcc          (dcc),
    .dly          (dly),
    .chop         (chop),
    .cmp_ck       (cmp_ck),
    .delay_search (cal_delay),
    .done         (done_flag),
    .fail         (cal_code_fail)
  );

  // SEQUENCER AND LOCK MONITOR
  logic [7:0]  distance_first;
  logic [7:0]  distance_second;
  logic [6:0]  ones_total;
  logic        window_end;
  logic        balanced;
  logic        count_in_range;
  logic        one_sided;
  logic        cold_start;
  logic        acquire_failed;
  logic        lol_set;
  logic        fail_set;

  assign distance_first  = (count_first > TARGET) ? count_first - TARGET : TARGET - count_first;
  assign distance_second = (count > TARGET) ? count - TARGET : TARGET - count;
  assign count_in_range  = (count >= TARGET - 8'd1) && (count <= TARGET + 8'd1);
  assign ones_total      = ones + {6'd0, decision};
  assign window_end      = (window == 6'd63);
  assign balanced        = (ones_total >= LOCK_LOW) && (ones_total <= LOCK_HIGH);
  assign one_sided       = track_cycles[6] && (run_length == 5'd31);
  assign cold_start      = restart || (state == S_HOLD && !ref_lost_sync && !done_flag);
  assign acquire_failed  = (state == S_GEAR || (state == S_LOCK && !lock_q)) &&
                           ((count_valid && mon_wait && !count_in_range) || one_sided);

  always_comb begin
    state_next        = state;
    gear_next         = gear;
    wait_next         = wait_count;
    timer_next        = timer;
    dwell_next        = dwell_count;
    band_seq_next     = band_seq;
    bit_index_next    = bit_index;
    pick_second_next  = pick_second;
    count_first_next  = count_first;
    restep_used_next  = restep_used;
    reversals_next    = reversals;
    seq_request_next  = seq_request && !seq_accept;
    seq_wait_next     = seq_wait;
    mon_wait_next     = mon_wait;
    fail_next         = fail_flag;
    lol_next          = lol_flag;
    bad_write_next    = bad_write;
    lock_next         = lock_q;
    track_cycles_next = 7'd0;
    run_length_next   = 5'd0;
    window_next       = 6'd0;
    ones_next         = 7'd0;
    count_ok_next     = count_ok;
    count_fresh_next  = 1'b0;
    freq_tries_next   = freq_tries;
    recentre          = 1'b0;
    cal_start         = 1'b0;
    cal_abort         = 1'b0;
    retarget          = 1'b0;
    lol_set           = 1'b0;
    fail_set          = 1'b0;

    // count hand-off, a new start may be accepted in the cycle that returns the last count
    if (count_valid) begin
      seq_wait_next = 1'b0;
      mon_wait_next = 1'b0;
    end
    if (seq_accept) seq_wait_next = 1'b1;
    if (mon_accept) mon_wait_next = 1'b1;

    // time-out
    if (!done_flag && timer != 11'h7FF) timer_next = timer + 11'd1;
    if (!done_flag && timer == TIMEOUT_LAST) fail_set = 1'b1;

    // LOCK MONITOR
    if (tracking) begin
      track_cycles_next = track_cycles[6] ? track_cycles : track_cycles + 7'd1;
      run_length_next   = (decision != decision_last) ? 5'd0 :
                          (run_length == 5'd31) ? run_length : run_length + 5'd1;
      window_next       = window + 6'd1;
      ones_next         = window_end ? 7'd0 : ones_total;
      if (one_sided) lol_set = 1'b1;
    end

    if (checking) begin
      count_fresh_next = count_fresh;
      if (count_valid && mon_wait) begin
        count_ok_next    = count_in_range;
        count_fresh_next = 1'b1;
        if (!count_in_range) lol_set = 1'b1;
      end
    end
    if (acc_clamped && acc_enable) lol_set = 1'b1;

    if (lol_set)
      lock_next = 1'b0;
    else if (tracking && window_end && balanced && count_ok && count_fresh)
      lock_next = 1'b1;

    // SEQUENCE
    case (state)
      S_BIAS: begin
        recentre  = 1'b1;
        wait_next = wait_count + 11'd1;
        if (wait_count == BIAS_LAST) begin
          wait_next        = 11'd0;
          state_next       = S_SEARCH;
          bit_index_next   = 3'd4;
          band_seq_next    = 5'b10000;
          seq_request_next = 1'b1;
        end
      end

      // binary search, keeping a bit whenever the ring is still at or above target
      S_SEARCH: begin
        recentre = 1'b1;
        if (count_valid && seq_wait) begin
          if (count < TARGET) band_seq_next[bit_index] = 1'b0;
          seq_request_next = 1'b1;
          if (bit_index == 3'd0) begin
            state_next       = S_PICK;
            pick_second_next = 1'b0;
          end else begin
            band_seq_next[bit_index - 3'd1] = 1'b1;
            bit_index_next = bit_index - 3'd1;
          end
        end
      end

      // recount the band found and the next slower one, keep the nearer
      S_PICK: begin
        recentre = 1'b1;
        if (count_valid && seq_wait) begin
          if (!pick_second) begin
            count_first_next = count;
            if (band_seq == 5'd31) begin
              if (count > TARGET + 8'd1) fail_set = 1'b1;
              state_next     = S_ACQ;
              wait_next      = 11'd0;
              reversals_next = 3'd0;
            end else begin
              band_seq_next    = band_seq + 5'd1;
              pick_second_next = 1'b1;
              seq_request_next = 1'b1;
            end
          end else begin
            if (distance_second >= distance_first) band_seq_next = band_seq - 5'd1;
            if (band_seq == 5'd1 && count_first < TARGET - 8'd1) fail_set = 1'b1;
            state_next     = S_ACQ;
            wait_next      = 11'd0;
            reversals_next = 3'd0;
          end
        end
      end

      // acquisition in gear 0 until the decisions reverse, then one band re-step if needed
      S_ACQ: begin
        gear_next = 2'd0;
        wait_next = wait_count + 11'd1;
        if (decision != decision_last && reversals != REVERSALS)
          reversals_next = reversals + 3'd1;
        if (reversals == REVERSALS || wait_count[7:0] == ACQ_LIMIT) begin
          wait_next      = 11'd0;
          reversals_next = 3'd0;
          if (!restep_used && !done_flag && code > CENTRE + RESTEP_RANGE && band_seq != 5'd0) begin
            band_seq_next    = band_seq - 5'd1;
            restep_used_next = 1'b1;
            recentre         = 1'b1;
          end else if (!restep_used && !done_flag && code < CENTRE - RESTEP_RANGE && band_seq != 5'd31) begin
            band_seq_next    = band_seq + 5'd1;
            restep_used_next = 1'b1;
            recentre         = 1'b1;
          end else begin
            state_next = S_GEAR;
            gear_next  = 2'd1;
            dwell_next = 8'd0;
          end
        end
      end

      S_GEAR: begin
        dwell_next = dwell_count + 8'd1;
        if (dwell_count + 8'd1 >= dwell) begin
          dwell_next = 8'd0;
          gear_next  = gear + 2'd1;
          if (gear == 2'd2) state_next = S_LOCK;
        end
      end

      S_LOCK: begin
        if (lock_next && !lock_q) begin
          if (done_flag) begin
            state_next = S_DONE;
          end else begin
            state_next = S_DUTY;
            cal_start  = 1'b1;
          end
        end
      end

      // The quadrature calibration runs on its own, and the state follows it a cycle later.
      S_DUTY, S_DELAY: begin
        if (done_flag) begin
          state_next = S_DONE;
          if (cal_code_fail) fail_set = 1'b1;
        end else if (cal_delay) begin
          state_next = S_DELAY;
        end
      end

      // frequency steps with the pump off, so that the proportional path cannot pull the count,
      // then the unused band re-step in the count's direction, then a calibration failure
      S_FREQ: begin
        if (count_valid && seq_wait) begin
          if (count_in_range) begin
            state_next     = S_ACQ;
            wait_next      = 11'd0;
            reversals_next = 3'd0;
          end else if (freq_tries != FREQ_TRIES) begin
            retarget         = 1'b1;
            freq_tries_next  = freq_tries + 2'd1;
            seq_request_next = 1'b1;
          end else if (!restep_used && !done_flag && count > TARGET && band_seq != 5'd31) begin
            band_seq_next    = band_seq + 5'd1;
            restep_used_next = 1'b1;
            recentre         = 1'b1;
            freq_tries_next  = 2'd0;
            seq_request_next = 1'b1;
          end else if (!restep_used && !done_flag && count < TARGET && band_seq != 5'd0) begin
            band_seq_next    = band_seq - 5'd1;
            restep_used_next = 1'b1;
            recentre         = 1'b1;
            freq_tries_next  = 2'd0;
            seq_request_next = 1'b1;
          end else begin
            fail_set       = 1'b1;
            state_next     = S_ACQ;
            wait_next      = 11'd0;
            reversals_next = 3'd0;
          end
        end
      end

      // holdover: codes and accumulator frozen until the reference returns
      S_HOLD: begin
        if (!ref_lost_sync && done_flag) begin
          state_next = S_GEAR;
          gear_next  = 2'd1;
          dwell_next = 8'd0;
        end
      end

      default: ;
    endcase

    // RE-ACQUISITION
    // A count that misses, or the armed one-sided rule, before lock means the gear-down began
    // too far off, and both have already set lol. Inside the proportional path's hold range
    // the count reads exact, and beyond half a period of static phase error the decisions take
    // the wrong sign, so the frequency is measured again with the pump off.
    if (acquire_failed) begin
      state_next       = S_FREQ;
      gear_next        = 2'd0;
      dwell_next       = 8'd0;
      freq_tries_next  = 2'd0;
      seq_request_next = 1'b1;
    end

    // REFERENCE LOSS
    if (ref_lost_sync && state != S_HOLD) begin
      state_next       = S_HOLD;
      lock_next        = 1'b0;
      lol_set          = 1'b1;
      seq_request_next = 1'b0;
      cal_abort        = !done_flag;
    end

    // RESTART
    if (cold_start) begin
      state_next       = S_BIAS;
      gear_next        = 2'd0;
      wait_next        = 11'd0;
      timer_next       = 11'd0;
      band_seq_next    = 5'b10000;
      restep_used_next = 1'b0;
      reversals_next   = 3'd0;
      seq_request_next = 1'b0;
      seq_wait_next    = 1'b0;
      mon_wait_next    = 1'b0;
      cal_abort        = 1'b1;
      fail_next        = 1'b0;
      fail_set         = 1'b0;
      lock_next        = 1'b0;
      count_ok_next    = 1'b0;
      recentre         = 1'b1;
    end

    // status, an event wins over write-1-to-clear
    if (we && addr == A_STATUS) begin
      if (wdata[1]) lol_next       = 1'b0;
      if (wdata[3]) fail_next      = 1'b0;
      if (wdata[4]) bad_write_next = 1'b0;
    end
    if (lol_set)  lol_next       = 1'b1;
    if (fail_set) fail_next      = 1'b1;
    if (n_refuse) bad_write_next = 1'b1;
  end

  always_comb begin
    case (state_next)
      S_BIAS, S_SEARCH, S_PICK, S_FREQ, S_HOLD: pump_next = 1'b0;
      default:                                  pump_next = 1'b1;
    endcase
    settle_next = (state_next == S_BIAS);
  end

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      state        <= START_STATE;
      gear         <= START_GEAR;
      wait_count   <= 11'd0;
      timer        <= 11'd0;
      dwell_count  <= 8'd0;
      band_seq     <= START_BAND;
      bit_index    <= 3'd4;
      pick_second  <= 1'b0;
      count_first  <= 8'd0;
      restep_used  <= WARM;
      reversals    <= 3'd0;
      seq_request  <= 1'b0;
      seq_wait     <= 1'b0;
      mon_wait     <= 1'b0;
      settle_q     <= !WARM;
      pump_on      <= WARM;
      fail_flag    <= 1'b0;
      lol_flag     <= 1'b0;
      bad_write    <= 1'b0;
      lock_q       <= 1'b0;
      track_cycles <= 7'd0;
      run_length   <= 5'd0;
      window       <= 6'd0;
      ones         <= 7'd0;
      count_ok     <= 1'b0;
      count_fresh  <= 1'b0;
      freq_tries   <= 2'd0;
    end else if (primed) begin
      state        <= state_next;
      gear         <= gear_next;
      wait_count   <= wait_next;
      timer        <= timer_next;
      dwell_count  <= dwell_next;
      band_seq     <= band_seq_next;
      bit_index    <= bit_index_next;
      pick_second  <= pick_second_next;
      count_first  <= count_first_next;
      restep_used  <= restep_used_next;
      reversals    <= reversals_next;
      seq_request  <= seq_request_next;
      seq_wait     <= seq_wait_next;
      mon_wait     <= mon_wait_next;
      settle_q     <= settle_next;
      pump_on      <= pump_next;
      fail_flag    <= fail_next;
      lol_flag     <= lol_next;
      bad_write    <= bad_write_next;
      lock_q       <= lock_next;
      track_cycles <= track_cycles_next;
      run_length   <= run_length_next;
      window       <= window_next;
      ones         <= ones_next;
      count_ok     <= count_ok_next;
      count_fresh  <= count_fresh_next;
      freq_tries   <= freq_tries_next;
    end
  end

  // OUTPUTS
  // ref_lost comes straight from the divided clock domain, so the pump and the flags
  // react while the reference clock is stopped.
  assign band     = override_band ? band_write : band_seq;
  assign icp      = (pump_on && !ref_lost) ? pump_code : 5'd0;
  assign n        = ratio;
  assign pi_i     = pi_code;
  // The bias filter is bypassed while reset is applied, before the clock has released the synchroniser.
  assign settle   = settle_q | !rst_n;
  assign lock     = lock_q && !ref_lost;
  assign lol      = lol_flag || ref_lost;
  assign cal_done = done_flag;
  assign cal_fail = fail_flag;

  // READ BACK
  always_comb begin
    case (addr)
      A_CTRL:   rdata = {3'd0, override_dly, override_dcc, override_dac, override_band, 1'b0};
      A_N:      rdata = {3'd0, ratio};
      A_ICP:    rdata = {3'd0, pump_code};
      A_PI:     rdata = {6'd0, pi_code};
      A_KI01:   rdata = ki[7:0];
      A_KI23:   rdata = ki[15:8];
      A_DWELL:  rdata = dwell;
      A_BAND:   rdata = {3'd0, band};
      A_DACLO:  rdata = dac[7:0];
      A_DACHI:  rdata = {5'd0, dac[10:8]};
      A_DCC:    rdata = {2'd0, dcc};
      A_DLY:    rdata = {2'd0, dly};
      A_STATUS: rdata = {2'd0, ref_lost_sync, bad_write, fail_flag, done_flag, lol_flag, lock_q};
      A_COUNT:  rdata = count;
      A_STATE:  rdata = {2'd0, gear, state};
      default:  rdata = 8'd0;
    endcase
  end

endmodule
