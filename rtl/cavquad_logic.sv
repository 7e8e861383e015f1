// Logic of the cavquad clock IP, with one module a function below it.
`timescale 1ps/1ps

module cavquad_logic #(
  parameter bit          WARM           = 1'b0,
  parameter logic [4:0]  BAND0          = 5'd16,
  parameter logic [10:0] DAC0           = 11'd1024,
  parameter int          GEAR0          = 0,
  parameter int          DWELL          = 32,
  parameter logic [4:0]  N0             = 5'd16,
  parameter int          BIAS_CYCLES    = 48,     // 192 ns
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
  output logic [6:0]  dac_unary,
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
  localparam logic [10:0] CENTRE     = 11'd1024;
  localparam logic [7:0]  TARGET     = 8'd64;
  localparam int          RETARGET   = 6;         // 64 LSB a count, about 0.45 of one count's 1.6%
  localparam logic [4:0]  START_BAND = WARM ? BAND0 : 5'b10000;
  localparam logic [10:0] START_CODE = WARM ? DAC0 : CENTRE;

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

  logic count_in_range;

  assign count_in_range = (count >= TARGET - 8'd1) && (count <= TARGET + 8'd1);

  // REGISTERS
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
  logic        restart;
  logic        lol_set;
  logic        fail_set;
  logic        cold_start;
  logic        lol_flag;
  logic        fail_flag;
  logic        lock_q;
  logic        done_flag;
  logic        done_shown;
  logic [1:0]  gear;
  logic [3:0]  state;

  cavquad_registers #(
    .N0         (N0),
    .DWELL      (DWELL),
    .START_BAND (START_BAND),
    .START_CODE (START_CODE)
  ) u_registers (
    .clk           (clk),
    .rst_n         (rst_clk_n),
    .enable        (primed),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .override_band (override_band),
    .override_dac  (override_dac),
    .override_dcc  (override_dcc),
    .override_dly  (override_dly),
    .ratio         (ratio),
    .pump_code     (pump_code),
    .pi_code       (pi_code),
    .ki            (ki),
    .dwell         (dwell),
    .band_write    (band_write),
    .dac_write     (dac_write),
    .dcc_write     (dcc_write),
    .dly_write     (dly_write),
    .restart       (restart),
    .lol_set       (lol_set),
    .fail_set      (fail_set),
    .fail_clear    (cold_start),
    .lol_flag      (lol_flag),
    .fail_flag     (fail_flag),
    .lock          (lock_q),
    .cal_done      (done_shown),
    .holdover      (ref_lost_sync),
    .band          (band),
    .dac           (dac),
    .dcc           (dcc),
    .dly           (dly),
    .count         (count),
    .gear          (gear),
    .state         (state)
  );

  // SEQUENCER
  logic        search_result;
  logic        monitor_result;
  logic [4:0]  band_seq;
  logic        band_searched;
  logic        band_picked;
  logic        band_request;
  logic        band_fail;
  logic        searching;
  logic        picking;
  logic        begin_search;
  logic        restep;
  logic        restep_slower;
  logic        locking;
  logic        one_sided;
  logic        tracking;
  logic        checking;
  logic        lost;
  logic        cal_start;
  logic        cal_abort;
  logic        calibrating;
  logic        cal_delay;
  logic        cal_code_fail;
  logic        integrating;
  logic        recentre;
  logic        retarget;
  logic [10:0] code;
  logic [18:0] level;
  logic        centre_load;
  logic [18:0] middle;
  logic        assist;
  logic        paced;
  logic        pump_on;
  logic        settle_q;

  cavquad_sequencer #(
    .WARM           (WARM),
    .GEAR0          (GEAR0),
    .BIAS_CYCLES    (BIAS_CYCLES),
    .TIMEOUT_CYCLES (TIMEOUT_CYCLES)
  ) u_sequencer (
    .clk            (clk),
    .rst_n          (rst_clk_n),
    .enable         (primed),
    .decision       (decision),
    .decision_last  (decision_last),
    .ref_lost       (ref_lost_sync),
    .restart        (restart),
    .dwell          (dwell),
    .code           (code),
    .level          (level),
    .count_busy     (count_busy),
    .count_valid    (count_valid),
    .count          (count),
    .count_in_range (count_in_range),
    .count_start    (count_start),
    .search_result  (search_result),
    .monitor_result (monitor_result),
    .band           (band_seq),
    .band_searched  (band_searched),
    .band_picked    (band_picked),
    .band_request   (band_request),
    .band_fail      (band_fail),
    .searching      (searching),
    .picking        (picking),
    .begin_search   (begin_search),
    .restep         (restep),
    .restep_slower  (restep_slower),
    .locked         (lock_q),
    .locking        (locking),
    .one_sided      (one_sided),
    .tracking       (tracking),
    .checking       (checking),
    .lost           (lost),
    .cal_done       (done_flag),
    .cal_delay      (cal_delay),
    .cal_code_fail  (cal_code_fail),
    .cal_start      (cal_start),
    .cal_abort      (cal_abort),
    .calibrating    (calibrating),
    .integrating    (integrating),
    .recentre       (recentre),
    .retarget       (retarget),
    .centre_load    (centre_load),
    .middle         (middle),
    .gear           (gear),
    .paced          (paced),
    .cold_start     (cold_start),
    .fail_set       (fail_set),
    .state_code     (state),
    .pump_on        (pump_on),
    .settle         (settle_q)
  );

  // BAND SEARCH
  cavquad_band #(.START_BAND(START_BAND)) u_band (
    .clk          (clk),
    .rst_n        (rst_clk_n),
    .enable       (primed),
    .begin_search (begin_search),
    .preset       (cold_start),
    .searching    (searching),
    .picking      (picking),
    .result       (search_result),
    .count        (count),
    .restep       (restep),
    .slower       (restep_slower),
    .band         (band_seq),
    .searched     (band_searched),
    .picked       (band_picked),
    .request      (band_request),
    .fail         (band_fail)
  );

  // INTEGRAL PATH
  // The count-directed step is about half of what a count is worth, so that it does not
  // overshoot for a DAC gain up to nearly twice the nominal one.
  logic               acc_load;
  logic [10:0]        acc_load_code;
  logic [7:0]         acc_load_fraction;
  logic [3:0]         assist_shift;
  logic [4:0]         assist_gear;
  logic [2:0]         taper;
  logic               acc_enable;
  logic [3:0]         acc_shift;
  logic               acc_clamped;
  logic signed [8:0]  count_error;
  logic signed [17:0] retarget_sum;
  logic [10:0]        retarget_code;

  assign count_error   = $signed({1'b0, TARGET}) - $signed({1'b0, count});
  assign retarget_sum  = $signed({7'd0, code}) + (18'(count_error) <<< RETARGET);
  assign retarget_code = (retarget_sum < 0) ? 11'd0 :
                         (retarget_sum > 18'sd2047) ? 11'h7FF : retarget_sum[10:0];

  assign acc_load          = override_dac || recentre || retarget || centre_load;
  assign acc_load_code     = override_dac ? dac_write : recentre ? CENTRE : retarget ? retarget_code : middle[18:8];
  assign acc_load_fraction = (override_dac || recentre || retarget) ? 8'h00 : middle[7:0];
  assign acc_enable        = integrating && primed;

  // TRACKING ASSIST
  // A run of equal decisions in the tracking gear means the ring moves faster than that gear
  // can follow (the feed filter still settling after a cold start), so the run goes on at gear
  // 2's step until it ends. The assist's own overshoot would outlast it, so from its third
  // microsecond its step halves every 0.5 us down to the tracking step.
  assign assist_gear  = {1'b0, ki[11:8]} - {2'b00, taper};
  assign assist_shift = (assist_gear[4] || assist_gear[3:0] < ki[15:12]) ? ki[15:12] : assist_gear[3:0];
  assign acc_shift    = (assist && gear == 2'd3) ? assist_shift : ki[{gear, 2'b00} +: 4];

  cavquad_integral #(.RESET_CODE(START_CODE)) u_integral (
    .clk           (clk),
    .rst_n         (rst_clk_n),
    .load          (acc_load),
    .load_code     (acc_load_code),
    .load_fraction (acc_load_fraction),
    .enable        (acc_enable),
    .down          (decision),
    .shift         (acc_shift),
    .code          (code),
    .level         (level),
    .dac           (dac),
    .dac_unary     (dac_unary),
    .clamped       (acc_clamped)
  );

  // LOCK MONITOR
  logic lock_miss;

  cavquad_lock_monitor u_lock_monitor (
    .clk            (clk),
    .rst_n          (rst_clk_n),
    .enable         (primed),
    .tracking       (tracking),
    .checking       (checking),
    .paced          (paced),
    .decision       (decision),
    .decision_last  (decision_last),
    .result         (monitor_result),
    .count_in_range (count_in_range),
    .clamped        (acc_clamped && acc_enable),
    .clear          (lost || cold_start),
    .restart        (cold_start),
    .lock           (lock_q),
    .locking        (locking),
    .one_sided      (one_sided),
    .assist         (assist),
    .taper          (taper),
    .miss           (lock_miss)
  );

  assign lol_set = lock_miss || lost;

  // QUADRATURE CALIBRATION
  // done_flag is the calibration's own done, so it is kept through holdover and cleared
  // only by a restart. It is shown once the sequencer has left the trim states, in the
  // same cycle as a cal_fail from a code at the end of its range, so that no status read
  // sees done without that failure.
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

  assign done_shown = done_flag && !calibrating;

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
  assign cal_done = done_shown;
  assign cal_fail = fail_flag;

endmodule
