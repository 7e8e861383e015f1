// Start-up sequencer: bias wait, band search, acquisition, gear-down, lock, calibration and holdover.
`timescale 1ps/1ps

module cavquad_sequencer #(
  parameter bit WARM           = 1'b0,
  parameter int GEAR0          = 0,
  parameter int BIAS_CYCLES    = 48,     // 192 ns, the ring feed filter settles in it
  parameter int TIMEOUT_CYCLES = 1125    // 4.5 us
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        decision,
  input  logic        decision_last,
  input  logic        ref_lost,
  input  logic        restart,
  input  logic [7:0]  dwell,
  input  logic [10:0] code,
  input  logic [18:0] level,           // accumulator, integer and fraction

  // frequency count
  input  logic        count_busy,
  input  logic        count_valid,
  input  logic [7:0]  count,
  input  logic        count_in_range,
  output logic        count_start,
  output logic        search_result,   // a count requested by the sequence has returned
  output logic        monitor_result,  // a count requested by the lock monitor has returned

  // band search
  input  logic [4:0]  band,
  input  logic        band_searched,
  input  logic        band_picked,
  input  logic        band_request,
  input  logic        band_fail,
  output logic        searching,
  output logic        picking,
  output logic        begin_search,
  output logic        restep,
  output logic        restep_slower,

  // lock monitor
  input  logic        locked,
  input  logic        locking,
  input  logic        one_sided,
  output logic        tracking,
  output logic        checking,
  output logic        lost,            // reference loss seen this cycle

  // quadrature calibration
  input  logic        cal_done,
  input  logic        cal_delay,
  input  logic        cal_code_fail,
  output logic        cal_start,
  output logic        cal_abort,
  output logic        calibrating,

  // integral path
  output logic        integrating,
  output logic        recentre,
  output logic        retarget,
  output logic        centre_load,     // load middle: the centre of the last swing
  output logic [18:0] middle,
  output logic [1:0]  gear,
  output logic        paced,           // gear-down ends each gear on its swing

  output logic        cold_start,
  output logic        fail_set,
  output logic [3:0]  state_code,
  output logic        pump_on,
  output logic        settle
);

  localparam logic [10:0] CENTRE       = 11'd1024;
  localparam logic [10:0] RESTEP_RANGE = 11'd494;   // 5% of fout in DAC LSBs at a span of 20.7%
  localparam logic [7:0]  TARGET       = 8'd64;
  localparam logic [7:0]  ACQ_LIMIT    = 8'd255;
  localparam logic [1:0]  FREQ_TRIES   = 2'd3;
  localparam logic [10:0] BIAS_LAST    = 11'(BIAS_CYCLES - 1);
  localparam logic [10:0] TIMEOUT_LAST = 11'(TIMEOUT_CYCLES - 1);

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

  state_t      state,       state_next;
  logic [1:0]  gear_next;
  logic [10:0] wait_count,  wait_next;
  logic [10:0] timer,       timer_next;
  logic [7:0]  dwell_count, dwell_next;
  logic        restep_used, restep_used_next;
  logic        turn_seen,   turn_seen_next;    // a reversal counted in this gear
  logic [18:0] turn_level,  turn_level_next;   // accumulator at the last counted reversal
  logic        paced_next;
  logic [1:0]  freq_tries,  freq_tries_next;
  logic        seq_request, seq_request_next;
  logic        seq_wait,    seq_wait_next;
  logic        mon_wait,    mon_wait_next;
  logic        pump_next;
  logic        settle_next;

  logic seq_accept;
  logic mon_accept;
  logic restep_faster;
  logic restep_open;
  logic acquire_failed;
  logic turned;
  logic swung;
  logic [19:0] turn_sum;
  logic [10:0] judged_code;

  // STATE GROUPS
  always_comb begin
    case (state)
      S_LOCK, S_DUTY, S_DELAY, S_DONE: tracking = 1'b1;
      default:                         tracking = 1'b0;
    endcase
    case (state)
      S_ACQ, S_GEAR, S_LOCK, S_DUTY, S_DELAY, S_DONE: integrating = 1'b1;
      default:                                        integrating = 1'b0;
    endcase
  end

  assign checking    = tracking || (state == S_GEAR);
  assign searching   = (state == S_SEARCH);
  assign picking     = (state == S_PICK);
  assign calibrating = (state == S_DUTY || state == S_DELAY);
  assign state_code  = state;

  // COUNT REQUESTS
  // The frequency check starts with the gear-down, so a fresh count is ready when
  // tracking begins. A new start may be accepted in the cycle that returns the last count.
  assign seq_accept     = seq_request && !count_busy;
  assign mon_accept     = checking && !seq_request && !mon_wait && !count_busy;
  assign count_start    = seq_accept || mon_accept;
  assign search_result  = count_valid && seq_wait;
  assign monitor_result = count_valid && mon_wait;

  // SWING CENTRE
  // A gear's integral step and the loop's delay make the decisions swing the accumulator about
  // the lock point, and the proportional path's ringing can turn the decisions well off it. A gear
  // therefore ends only at a reversal after its minimum dwell that follows an earlier one, and the
  // accumulator is loaded with the mean of the two reversal levels, so the next gear starts near
  // the swing's centre instead of at one of its ends.
  assign turned      = (decision != decision_last) && (dwell_count >= {1'b0, dwell[7:1]});
  assign swung       = turned && turn_seen && dwell_count + 8'd1 >= dwell;
  assign turn_sum    = {1'b0, level} + {1'b0, turn_level};
  assign middle      = turn_sum[19:1];
  assign judged_code = swung ? middle[18:8] : code;

  // BAND RE-STEP
  // One step a sequence: after acquisition toward the DAC centre, after a frequency step
  // against the count's error.
  assign restep_faster = (state == S_FREQ) ? (count < TARGET) : (judged_code > CENTRE + RESTEP_RANGE);
  assign restep_slower = (state == S_FREQ) ? (count > TARGET) : (judged_code < CENTRE - RESTEP_RANGE);
  assign restep_open   = !restep_used && !cal_done &&
                         ((restep_faster && band != 5'd0) || (restep_slower && band != 5'd31));

  // A count that misses, or the armed one-sided rule, before lock means the gear-down began
  // too far off, and both have already set lol. Inside the proportional path's hold range
  // the count reads exact, and beyond half a period of static phase error the decisions take
  // the wrong sign, so the frequency is measured again with the pump off.
  assign acquire_failed = (state == S_GEAR || (state == S_LOCK && !locked)) &&
                          ((monitor_result && !count_in_range) || one_sided);

  always_comb begin
    state_next       = state;
    gear_next        = gear;
    wait_next        = wait_count;
    timer_next       = timer;
    dwell_next       = dwell_count;
    restep_used_next = restep_used;
    turn_seen_next   = turn_seen;
    turn_level_next  = turn_level;
    paced_next       = paced;
    centre_load      = 1'b0;
    freq_tries_next  = freq_tries;
    seq_request_next = seq_request && !seq_accept;
    seq_wait_next    = seq_wait;
    mon_wait_next    = mon_wait;
    begin_search     = 1'b0;
    restep           = 1'b0;
    recentre         = 1'b0;
    retarget         = 1'b0;
    fail_set         = 1'b0;
    cal_start        = 1'b0;
    cal_abort        = 1'b0;
    lost             = 1'b0;

    // count hand-off
    if (count_valid) begin
      seq_wait_next = 1'b0;
      mon_wait_next = 1'b0;
    end
    if (seq_accept) seq_wait_next = 1'b1;
    if (mon_accept) mon_wait_next = 1'b1;

    // time-out
    if (!cal_done && timer != 11'h7FF) timer_next = timer + 11'd1;
    if (!cal_done && timer == TIMEOUT_LAST) fail_set = 1'b1;

    // SEQUENCE
    case (state)
      S_BIAS: begin
        recentre  = 1'b1;
        wait_next = wait_count + 11'd1;
        if (wait_count == BIAS_LAST) begin
          wait_next        = 11'd0;
          state_next       = S_SEARCH;
          begin_search     = 1'b1;
          seq_request_next = 1'b1;
        end
      end

      S_SEARCH: begin
        recentre = 1'b1;
        if (band_request) seq_request_next = 1'b1;
        if (band_searched) state_next = S_PICK;
      end

      S_PICK: begin
        recentre = 1'b1;
        if (band_request) seq_request_next = 1'b1;
        if (band_fail) fail_set = 1'b1;
        if (band_picked) begin
          state_next     = S_ACQ;
          wait_next      = 11'd0;
          dwell_next     = 8'd0;
          turn_seen_next = 1'b0;
        end
      end

      // acquisition in gear 0 until one whole swing, then the band re-step if needed
      S_ACQ: begin
        gear_next  = 2'd0;
        wait_next  = wait_count + 11'd1;
        dwell_next = (dwell_count == 8'hFF) ? dwell_count : dwell_count + 8'd1;
        if (turned) begin
          turn_seen_next  = 1'b1;
          turn_level_next = level;
        end
        if (swung || wait_count[7:0] == ACQ_LIMIT) begin
          wait_next      = 11'd0;
          dwell_next     = 8'd0;
          turn_seen_next = 1'b0;
          if (restep_open) begin
            restep           = 1'b1;
            restep_used_next = 1'b1;
            recentre         = 1'b1;
          end else begin
            centre_load = swung;
            state_next  = S_GEAR;
            gear_next   = 2'd1;
            paced_next  = 1'b1;
          end
        end
      end

      // A warm start steps down after a fixed dwell in each gear.
      S_GEAR: begin
        dwell_next = (dwell_count == 8'hFF) ? dwell_count : dwell_count + 8'd1;
        if (paced && turned) begin
          turn_seen_next  = 1'b1;
          turn_level_next = level;
        end
        if (paced ? swung : dwell_count + 8'd1 >= dwell) begin
          centre_load    = paced;
          dwell_next     = 8'd0;
          turn_seen_next = 1'b0;
          gear_next      = gear + 2'd1;
          if (gear == 2'd2) state_next = S_LOCK;
        end
      end

      S_LOCK: begin
        if (locking) begin
          if (cal_done) begin
            state_next = S_DONE;
          end else begin
            state_next = S_DUTY;
            cal_start  = 1'b1;
          end
        end
      end

      // The quadrature calibration runs on its own, and the state follows it a cycle later.
      S_DUTY, S_DELAY: begin
        if (cal_done) begin
          state_next = S_DONE;
          if (cal_code_fail) fail_set = 1'b1;
        end else if (cal_delay) begin
          state_next = S_DELAY;
        end
      end

      // frequency steps with the pump off, so that the proportional path cannot pull the count,
      // then the unused band re-step in the count's direction, then a calibration failure
      S_FREQ: begin
        if (search_result) begin
          if (count_in_range) begin
            state_next     = S_ACQ;
            wait_next      = 11'd0;
            dwell_next     = 8'd0;
            turn_seen_next = 1'b0;
          end else if (freq_tries != FREQ_TRIES) begin
            retarget         = 1'b1;
            freq_tries_next  = freq_tries + 2'd1;
            seq_request_next = 1'b1;
          end else if (restep_open) begin
            restep           = 1'b1;
            restep_used_next = 1'b1;
            recentre         = 1'b1;
            freq_tries_next  = 2'd0;
            seq_request_next = 1'b1;
          end else begin
            fail_set       = 1'b1;
            state_next     = S_ACQ;
            wait_next      = 11'd0;
            dwell_next     = 8'd0;
            turn_seen_next = 1'b0;
          end
        end
      end

      // holdover: codes and accumulator frozen until the reference returns
      S_HOLD: begin
        if (!ref_lost && cal_done) begin
          state_next     = S_GEAR;
          gear_next      = 2'd1;
          dwell_next     = 8'd0;
          turn_seen_next = 1'b0;
          paced_next     = 1'b1;
        end
      end

      default: ;
    endcase

    // RE-ACQUISITION
    if (acquire_failed) begin
      state_next       = S_FREQ;
      gear_next        = 2'd0;
      dwell_next       = 8'd0;
      turn_seen_next   = 1'b0;
      centre_load      = 1'b0;
      freq_tries_next  = 2'd0;
      seq_request_next = 1'b1;
    end

    // REFERENCE LOSS
    if (ref_lost && state != S_HOLD) begin
      state_next       = S_HOLD;
      lost             = 1'b1;
      centre_load      = 1'b0;
      seq_request_next = 1'b0;
      cal_abort        = !cal_done;
    end

    // RESTART
    if (cold_start) begin
      state_next       = S_BIAS;
      gear_next        = 2'd0;
      wait_next        = 11'd0;
      timer_next       = 11'd0;
      restep_used_next = 1'b0;
      turn_seen_next   = 1'b0;
      centre_load      = 1'b0;
      seq_request_next = 1'b0;
      seq_wait_next    = 1'b0;
      mon_wait_next    = 1'b0;
      cal_abort        = 1'b1;
      fail_set         = 1'b0;
      recentre         = 1'b1;
    end
  end

  // A part that had not finished calibrating starts again when the reference returns.
  assign cold_start = restart || (state == S_HOLD && !ref_lost && !cal_done);

  always_comb begin
    case (state_next)
      S_BIAS, S_SEARCH, S_PICK, S_FREQ, S_HOLD: pump_next = 1'b0;
      default:                                  pump_next = 1'b1;
    endcase
    settle_next = (state_next == S_BIAS);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= START_STATE;
      gear        <= START_GEAR;
      wait_count  <= 11'd0;
      timer       <= 11'd0;
      dwell_count <= 8'd0;
      restep_used <= WARM;
      turn_seen   <= 1'b0;
      turn_level  <= '0;
      paced       <= !WARM;
      freq_tries  <= 2'd0;
      seq_request <= 1'b0;
      seq_wait    <= 1'b0;
      mon_wait    <= 1'b0;
      pump_on     <= WARM;
      settle      <= !WARM;
    end else if (enable) begin
      state       <= state_next;
      gear        <= gear_next;
      wait_count  <= wait_next;
      timer       <= timer_next;
      dwell_count <= dwell_next;
      restep_used <= restep_used_next;
      turn_seen   <= turn_seen_next;
      turn_level  <= turn_level_next;
      paced       <= paced_next;
      freq_tries  <= freq_tries_next;
      seq_request <= seq_request_next;
      seq_wait    <= seq_wait_next;
      mon_wait    <= mon_wait_next;
      pump_on     <= pump_next;
      settle      <= settle_next;
    end
  end

endmodule
