// Self-checking Icarus testbench of cavquad_logic with behavioural loops around its instances.
`timescale 1ps/1fs

module tb_logic;

  localparam real TREF = 4000.0;  // ps

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s", $time, name);
    end
  endtask

  // REFERENCE CLOCK
  logic ref_clk = 1'b0;
  logic run_cold = 1'b1;
  logic run_warm = 1'b1;
  logic clk_cold;
  logic clk_warm;

  always #(TREF / 2.0) ref_clk = ~ref_clk;

  // run enables change only while ref_clk is low, so no clock pulse is cut short
  assign clk_cold = ref_clk & run_cold;
  assign clk_warm = ref_clk & run_warm;

  // COLD AND WARM INSTANCES
  // Both go through the d_cosim wrapper, so its packing is checked here as well.
  // The warm one takes the parameters of the transistor loop run.
  logic        rst_cold_n, rst_warm_n;
  logic        div_cold, div_warm;
  wire         div_cold_in;
  logic        early_cold = 1'b0, early_warm = 1'b1;
  logic        duty_hi_cold = 1'b0, quad_hi_cold = 1'b0;
  logic [3:0]  addr_cold = 4'd0, addr_warm = 4'd0;
  logic [7:0]  wdata_cold = 8'd0, wdata_warm = 8'd0;
  logic        we_cold = 1'b0, we_warm = 1'b0;
  wire  [7:0]  rdata_cold, rdata_warm;
  wire  [4:0]  band_cold, band_warm, icp_cold, icp_warm, n_cold, n_warm;
  wire  [10:0] dac_cold, dac_warm;
  wire  [5:0]  dcc_cold, dcc_warm, dly_cold, dly_warm;
  wire  [1:0]  pi_i_cold, pi_i_warm;
  wire         chop_cold, chop_warm, cmp_ck_cold, cmp_ck_warm, settle_cold, settle_warm;
  wire         lock_cold, lock_warm, lol_cold, lol_warm;
  wire         cal_done_cold, cal_done_warm, cal_fail_cold, cal_fail_warm;

  cavquad_cosim dut_cold (
    .in_vec   ({clk_cold, rst_cold_n, div_cold_in, early_cold, duty_hi_cold, quad_hi_cold, we_cold, addr_cold,
                wdata_cold}),
    .loop_vec ({band_cold, dac_cold, icp_cold, n_cold, settle_cold, lock_cold, lol_cold, cal_done_cold,
                cal_fail_cold}),
    .aux_vec  ({dcc_cold, dly_cold, pi_i_cold, chop_cold, cmp_ck_cold, rdata_cold})
  );

  cavquad_cosim #(.WARM(1'b1), .GEAR0(1), .DWELL(15), .BAND0(5'd12), .DAC0(11'd1032)) dut_warm (
    .in_vec   ({clk_warm, rst_warm_n, div_warm, early_warm, 2'b00, we_warm, addr_warm, wdata_warm}),
    .loop_vec ({band_warm, dac_warm, icp_warm, n_warm, settle_warm, lock_warm, lol_warm, cal_done_warm,
                cal_fail_warm}),
    .aux_vec  ({dcc_warm, dly_warm, pi_i_warm, chop_warm, cmp_ck_warm, rdata_warm})
  );

  // ACQUISITION FROM 7% OFF
  // Alpha is the slow corner's: 0.13 scaled by the oscillator bench's Kf at ss (0.84 against
  // 2 GHz/V). The pump then holds the ring up to 5.5% off and slips beyond, as in the ss loop run.
  localparam real ALPHA_SS = 0.055;

  bit  acquire_done [4];
  real acquire_start [4];
  real acquire_least [4];
  real acquire_worst [4];
  real acquire_delay [4];
  int  acquire_missing [4];
  bit  acquire_locked [4];

  acquire_loop #(.WARM(1'b1), .SHIFT(0.07), .ALPHA(ALPHA_SS), .SEED(11)) loop_warm_fast (
    acquire_done[0], acquire_start[0], acquire_least[0], acquire_worst[0], acquire_delay[0],
    acquire_missing[0], acquire_locked[0]);
  acquire_loop #(.WARM(1'b1), .SHIFT(-0.07), .ALPHA(ALPHA_SS), .SEED(12)) loop_warm_slow (
    acquire_done[1], acquire_start[1], acquire_least[1], acquire_worst[1], acquire_delay[1],
    acquire_missing[1], acquire_locked[1]);
  acquire_loop #(.WARM(1'b0), .SHIFT(0.07), .ALPHA(ALPHA_SS), .SEED(13)) loop_cold_fast (
    acquire_done[2], acquire_start[2], acquire_least[2], acquire_worst[2], acquire_delay[2],
    acquire_missing[2], acquire_locked[2]);
  acquire_loop #(.WARM(1'b0), .SHIFT(-0.07), .ALPHA(ALPHA_SS), .SEED(14)) loop_cold_slow (
    acquire_done[3], acquire_start[3], acquire_least[3], acquire_worst[3], acquire_delay[3],
    acquire_missing[3], acquire_locked[3]);

  // UNKNOWN OUTPUT MONITOR
  // Reduction XOR is used because $isunknown on a concatenation misreads in Icarus.
  logic [66:0] outputs_cold;
  logic [66:0] outputs_warm;
  bit          unknown_cold = 1'b0;
  bit          unknown_warm = 1'b0;

  assign outputs_cold = {rdata_cold, band_cold, dac_cold, icp_cold, n_cold, dcc_cold, dly_cold,
                         pi_i_cold, chop_cold, cmp_ck_cold, lock_cold, lol_cold, cal_done_cold,
                         cal_fail_cold, settle_cold};
  assign outputs_warm = {rdata_warm, band_warm, dac_warm, icp_warm, n_warm, dcc_warm, dly_warm,
                         pi_i_warm, chop_warm, cmp_ck_warm, lock_warm, lol_warm, cal_done_warm,
                         cal_fail_warm, settle_warm};

  always @(negedge ref_clk) begin
    if ((^outputs_cold) === 1'bx) begin
      if (!unknown_cold) $display("FAIL %0t: unknown output on the cold instance", $time);
      unknown_cold = 1'b1;
    end
    if ((^outputs_warm) === 1'bx) begin
      if (!unknown_warm) $display("FAIL %0t: unknown output on the warm instance", $time);
      unknown_warm = 1'b1;
    end
  end

  // RING AND DIVIDER MODEL FOR THE COLD INSTANCE
  // Divided edges are paired with reference edges like a PFD, and the pump removes
  // alpha of the paired error each cycle. The PFD zero is placed at the detector's
  // sampling instant, 15 ps after the reference edge, so the two paths share one lock point.
  real ring_f0    = 6.2e9;
  real band_ratio = 0.965;
  real dac_gain   = 6.84e-5;
  real alpha0     = 0.13;
  real drift      = 0.0;
  real last_ref   = 0.0;
  real paired     = 0.0;
  real phase_err  = 0.0;
  int  seed       = 7;
  bit  early_stuck = 1'b0;

  always @(posedge clk_cold) last_ref = $realtime;

  initial begin : ring
    real t;
    real f_ring;
    real period;
    div_cold = 1'b0;
    #(1234.0);
    forever begin
      t = $realtime;
      if (t - last_ref > 2.0 * TREF) begin
        paired    = t;
        phase_err = 0.0;
      end else begin
        paired = paired + TREF;
        while (t - paired > TREF) paired = paired + TREF;
        while (paired - t > TREF) paired = paired - TREF;
        paired    = last_ref + TREF * $floor((paired - last_ref) / TREF + 0.5);
        phase_err = t - paired - 15.0;
      end
      f_ring = ring_f0 * (band_ratio ** band_cold) * (1.0 + (real'(dac_cold) - 1024.0) * dac_gain)
               * (1.0 + drift);
      period = real'(n_cold) * 1.0e12 / f_ring - alpha0 * real'(icp_cold) / 16.0 * phase_err;
      if (period < 1000.0) period = 1000.0;
      div_cold = 1'b1;
      #(period / 2.0);
      div_cold = 1'b0;
      #(period / 2.0);
    end
  end

  // bang-bang detector: div sampled 15 ps after the reference edge with 1.5 ps rms noise
  real  detector_noise;
  logic detector_sample;

  always @(posedge clk_cold) begin
    detector_noise = real'($dist_normal(seed, 0, 1500)) / 1000.0;
    if (detector_noise > 12.0) detector_noise = 12.0;
    if (detector_noise < -12.0) detector_noise = -12.0;
    fork
      begin
        #(15.0 + detector_noise) detector_sample = div_cold;
        #(45.0) early_cold = early_stuck ? 1'b1 : detector_sample;
      end
    join_none
  end

  // COUNT OFF BY ONE
  // In the middle of each band search window one divided pulse is added (count_shift = 1) or
  // one is masked (count_shift = -1), so every search count reads one off.
  int   count_shift = 0;
  logic div_extra   = 1'b0;
  logic div_drop    = 1'b0;

  assign div_cold_in = (div_cold | div_extra) & ~div_drop;

  always @(posedge dut_cold.u_logic.u_count.gate) begin
    if (count_shift != 0 && (dut_cold.u_logic.state == 4'd1 || dut_cold.u_logic.state == 4'd2)) begin
      #(32.0 * TREF);
      @(negedge div_cold);
      if (count_shift > 0) begin
        #(200.0) div_extra = 1'b1;
        #(100.0) div_extra = 1'b0;
      end else begin
        div_drop = 1'b1;
        @(negedge div_cold);
        #(1.0) div_drop = 1'b0;
      end
    end
  end

  // DUTY AND QUADRATURE DETECTOR MODEL
  real duty_start  = 0.53;
  real duty_offset = 0.005;
  real theta_start = 72.0;

  real  duty_now;
  real  theta_now;
  logic duty_decision;

  always @(posedge cmp_ck_cold) begin
    duty_now      = duty_start + 0.0025 * real'(int'(dcc_cold) - 32);
    theta_now     = theta_start + 0.5 * real'(dly_cold);
    duty_decision = chop_cold ? (0.5 - duty_now + duty_offset > 0.0)
                              : (duty_now - 0.5 + duty_offset > 0.0);
    #(50.0);
    duty_hi_cold = duty_decision;
    quad_hi_cold = (theta_now > 90.0);
  end

  // DIVIDED CLOCK FOR THE WARM INSTANCE
  real warm_period = TREF;

  initial begin : warm_divider
    div_warm = 1'b0;
    #(777.0);
    forever begin
      div_warm = 1'b1;
      #(warm_period / 2.0);
      div_warm = 1'b0;
      #(warm_period / 2.0);
    end
  end

  // QUADRATURE CALIBRATION ALONE
  // The calibration as the quadrature generator's bench drives it, on a lane whose duty is 47%
  // at code 32 with a comparator offset of 0.4% of duty, and whose theta is 90 degrees at code 20.
  logic       qcal_rst_n = 1'b0;
  logic       qcal_start = 1'b0;
  logic       qcal_abort = 1'b0;
  logic       qcal_duty_hi = 1'b0;
  logic       qcal_quad_hi = 1'b0;
  logic       qcal_override_dcc = 1'b0;
  logic       qcal_override_dly = 1'b0;
  wire  [5:0] qcal_dcc, qcal_dly;
  wire        qcal_chop, qcal_cmp_ck, qcal_delay_search, qcal_done, qcal_fail;
  int         qcal_strobes = 0;
  bit         qcal_tests_done = 1'b0;

  cavquad_qcal qcal_alone (
    .clk          (ref_clk),
    .rst_n        (qcal_rst_n),
    .start        (qcal_start),
    .abort        (qcal_abort),
    .duty_hi      (qcal_duty_hi),
    .quad_hi      (qcal_quad_hi),
    .override_dcc (qcal_override_dcc),
    .override_dly (qcal_override_dly),
    .dcc_write    (6'd9),
    .dly_write    (6'd27),
    .dcc          (qcal_dcc),
    .dly          (qcal_dly),
    .chop         (qcal_chop),
    .cmp_ck       (qcal_cmp_ck),
    .delay_search (qcal_delay_search),
    .done         (qcal_done),
    .fail         (qcal_fail)
  );

  real lane_duty;

  always @(posedge qcal_cmp_ck) begin
    qcal_strobes++;
    lane_duty = 0.47 + 0.0025 * real'(int'(qcal_dcc) - 32);
    #(50.0);
    qcal_duty_hi = qcal_chop ? (0.5 - lane_duty + 0.004 > 0.0) : (lane_duty - 0.5 + 0.004 > 0.0);
    qcal_quad_hi = (80.0 + 0.5 * real'(qcal_dly) > 90.0);
  end

  task automatic qcal_run(output int run_cycles);
    @(negedge ref_clk);
    qcal_start = 1'b1;
    @(negedge ref_clk);
    qcal_start = 1'b0;
    run_cycles = 0;
    while (!qcal_done && run_cycles < 200) begin
      @(negedge ref_clk);
      run_cycles++;
    end
  endtask

  int   qcal_cycles;
  logic chop_seen;

  initial begin : qcal_tests
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    qcal_rst_n = 1'b1;
    check("qcal alone: reset codes 32, chop and cmp_ck low",
          qcal_dcc === 6'd32 && qcal_dly === 6'd32 && {qcal_chop, qcal_cmp_ck, qcal_done, qcal_fail} === 4'b0);

    // full calibration
    qcal_strobes = 0;
    qcal_run(qcal_cycles);
    check($sformatf("qcal alone: done in %0d cycles, 72 for 18 decisions", qcal_cycles),
          qcal_done === 1'b1 && qcal_cycles == 72);
    check($sformatf("qcal alone: %0d comparator clocks, two a decision", qcal_strobes), qcal_strobes == 36);
    check($sformatf("qcal alone: searches %0d and %0d, mean dcc %0d, 44 +- 1",
                    qcal_alone.duty_first, 2 * int'(qcal_dcc) - int'(qcal_alone.duty_first), qcal_dcc),
          qcal_dcc >= 6'd43 && qcal_dcc <= 6'd45 && qcal_alone.duty_first < qcal_dcc);
    check($sformatf("qcal alone: dly %0d, 20 +- 1", qcal_dly), qcal_dly >= 6'd19 && qcal_dly <= 6'd21);
    check("qcal alone: no fail, chop and cmp_ck parked", qcal_fail === 1'b0 && {qcal_chop, qcal_cmp_ck} === 2'b0);

    // duty search skipped under its override
    qcal_override_dcc = 1'b1;
    chop_seen = 1'b0;
    fork
      begin : chop_watch
        @(posedge qcal_chop) chop_seen = 1'b1;
      end
    join_none
    qcal_run(qcal_cycles);
    disable chop_watch;
    check($sformatf("qcal alone, dcc override: delay search only, %0d cycles", qcal_cycles),
          qcal_done === 1'b1 && qcal_cycles == 24 && !chop_seen && qcal_dcc === 6'd9);
    check($sformatf("qcal alone, dcc override: dly %0d, no fail", qcal_dly),
          qcal_fail === 1'b0 && qcal_dly >= 6'd19 && qcal_dly <= 6'd21);

    // both overridden
    qcal_override_dly = 1'b1;
    qcal_strobes = 0;
    qcal_run(qcal_cycles);
    check("qcal alone, both overrides: done at once, no comparator clock",
          qcal_done === 1'b1 && qcal_cycles == 0 && qcal_strobes == 0 && qcal_dly === 6'd27);
    qcal_override_dcc = 1'b0;
    qcal_override_dly = 1'b0;

    // abort in the second duty search
    fork
      qcal_run(qcal_cycles);
      begin
        wait (qcal_chop === 1'b1);
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk);
        qcal_abort = 1'b1;
        @(negedge ref_clk);
        qcal_abort = 1'b0;
      end
    join_any
    disable fork;
    repeat (3) @(negedge ref_clk);
    check("qcal alone, abort: done, fail, chop and cmp_ck low",
          {qcal_done, qcal_fail, qcal_chop, qcal_cmp_ck} === 4'b0);
    qcal_tests_done = 1'b1;
  end

  // REGISTER ACCESS
  task automatic write_cold(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr_cold = address; wdata_cold = value; we_cold = 1'b1;
    @(negedge ref_clk);
    we_cold = 1'b0;
  endtask

  task automatic read_cold(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr_cold = address;
    #1;
    value = rdata_cold;
  endtask

  task automatic write_warm(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr_warm = address; wdata_warm = value; we_warm = 1'b1;
    @(negedge ref_clk);
    we_warm = 1'b0;
  endtask

  task automatic read_warm(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr_warm = address;
    #1;
    value = rdata_warm;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // ACCUMULATOR REFERENCE MODEL
  // Follows the DUT capture: sample at the falling edge, decision at the rising edge,
  // step on the next rising edge.
  bit          model_on = 1'b0;
  logic [18:0] acc_model;
  logic        model_fall;
  logic        model_decision;
  int          model_errors = 0;
  logic [3:0]  model_shift;

  always @(negedge clk_warm) model_fall = early_warm;

  int model_step;
  int model_next;

  always @(posedge clk_warm) begin
    if (model_on) begin
      model_step = 1 << model_shift;
      model_next = model_decision ? int'(acc_model) - model_step : int'(acc_model) + model_step;
      if (model_next < 0) model_next = 0;
      if (model_next > 'h7FFFF) model_next = 'h7FFFF;
      acc_model      = 19'(model_next);
      model_decision = model_fall;
      #1;
      if (dut_warm.u_logic.u_integral.acc !== acc_model) begin
        if (model_errors == 0)
          $display("acc %h, model %h at %0t ps", dut_warm.u_logic.u_integral.acc, acc_model, $time);
        model_errors++;
      end
    end
  end

  // reference loss seen by the warm instance's watchdog
  bit watch_lost = 1'b0;
  bit lost_seen  = 1'b0;

  always @(posedge div_warm) if (watch_lost && dut_warm.u_logic.ref_lost) lost_seen = 1'b1;

  // early moved at a random point within 100 ps of each rising edge
  bit jitter_on = 1'b0;

  int   jitter_offset;
  logic jitter_value;

  always @(posedge clk_warm) begin
    if (jitter_on) begin
      jitter_offset = int'($urandom_range(200)) - 100;
      jitter_value  = 1'($urandom_range(1));
      fork
        begin
          if (jitter_offset >= 0) #(real'(jitter_offset));
          else #(TREF + real'(jitter_offset));
          early_warm = jitter_value;
        end
      join_none
    end
  end

  // TESTS
  logic [7:0]  value;
  logic [18:0] acc_before;
  logic [18:0] acc_now;
  int          step_count;
  int          wrong_steps;
  int          idle_cycles;
  int          settle_cycles;
  int          bad_dac;
  bit          lol_seen;
  bit          pump_seen;
  logic [10:0] dac_last;
  logic [10:0] dac_frozen;
  logic [4:0]  band_done;
  logic [5:0]  dcc_done;
  logic [5:0]  dly_done;
  time         start_time;
  time         done_time;
  time         taken;
  string       name;

  // Waits for cal_done or cal_fail on the cold instance, at most limit, and lets both flags settle.
  task automatic wait_calibration(input time limit, output time elapsed);
    time begun;
    begun = $time;
    fork
      begin : calibration_end
        wait (cal_done_cold === 1'b1 || cal_fail_cold === 1'b1);
      end
      begin
        #(limit);
      end
    join_any
    disable fork;
    elapsed = $time - begun;
    #1;
  endtask

  task automatic cold_start(input logic [7:0] ratio, input string label, input int band_low, input int band_high);
    write_cold(4'h1, ratio);
    wait_calibration(64'd6_000_000, taken);
    check($sformatf("%s: done in %0d ns, within 4.5 us", label, taken / 1000),
          cal_done_cold === 1'b1 && taken < 64'd4_500_000);
    check($sformatf("%s: no cal_fail, locked, no lol", label),
          cal_fail_cold === 1'b0 && lock_cold === 1'b1 && lol_cold === 1'b0);
    check($sformatf("%s: band %0d, %0d to %0d", label, band_cold, band_low, band_high),
          int'(band_cold) >= band_low && int'(band_cold) <= band_high);
    check($sformatf("%s: icp and pi_i follow N", label),
          icp_cold === ratio[4:0] && pi_i_cold === (ratio <= 14 ? 2'd0 : ratio <= 16 ? 2'd1 : 2'd2));
    write_cold(4'hC, 8'h02);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);
    rst_cold_n = 1'b0;
    rst_warm_n = 1'b0;

    // RESET WITH CLOCKS RUNNING
    cycles(10);
    @(negedge ref_clk);
    check("reset: cold outputs known", (^outputs_cold) !== 1'bx);
    check("reset: warm outputs known", (^outputs_warm) !== 1'bx);
    check("reset: cold settle asserted", settle_cold === 1'b1);
    check("reset: cold pump off", icp_cold === 5'd0);
    check("reset: cold dac at centre", dac_cold === 11'd1024);
    check("reset: warm band preset", band_warm === 5'd12);
    check("reset: warm dac preset", dac_warm === 11'd1032);
    check("reset: warm pump on", icp_warm === 5'd16);
    check("reset: warm settle high while reset is applied", settle_warm === 1'b1);
    check("reset: n default", n_cold === 5'd16 && n_warm === 5'd16);
    check("reset: flags low", {lock_cold, lol_cold, cal_done_cold, cal_fail_cold} === 4'b0);

    // COLD SEQUENCE
    // the cold instance runs through band search, lock and trim in the background
    fork
      begin : cold_sequence
        @(negedge ref_clk);
        rst_cold_n = 1'b1;
        start_time = $time;
        // With the pump removing 13% of the error a cycle, the 1/2 LSB gear overshoots by
        // about ten steps, and 32 cycles at 1/16 LSB leave about 2 LSB that the tracking gear
        // removes one-sidedly, firing the armed rule. The model is run with 64 cycles a gear.
        fork
          begin
            cycles(4);
            write_cold(4'h6, 8'd64);
          end
        join_none
        settle_cycles = 0;
        pump_seen = 1'b0;
        lol_seen = 1'b0;
        while (!cal_done_cold && !cal_fail_cold && $time - start_time < 64'd6_000_000) begin
          @(posedge clk_cold);
          #1;
          if (settle_cold) settle_cycles++;
          if (dut_cold.u_logic.state <= 4'd2 && icp_cold != 5'd0) pump_seen = 1'b1;
          if (lol_cold) lol_seen = 1'b1;
        end
        done_time = $time;
      end
      begin : warm_tests
        // WARM START GEARS
        @(negedge ref_clk);
        early_warm = 1'b1;
        rst_warm_n = 1'b1;
        acc_before = dut_warm.u_logic.u_integral.acc;
        check("warm: preset accumulator 1032.0", acc_before == 19'(1032 * 256));
        step_count = 0;
        wrong_steps = 0;
        idle_cycles = 0;
        while (step_count < 40) begin
          @(posedge clk_warm);
          #1;
          acc_now = dut_warm.u_logic.u_integral.acc;
          if (acc_now == acc_before) begin
            if (step_count == 0) idle_cycles++;
            else wrong_steps++;
          end else begin
            if (acc_before - acc_now != (step_count < 15 ? 19'd128 : step_count < 30 ? 19'd16 : 19'd1))
              wrong_steps++;
            step_count++;
          end
          acc_before = acc_now;
        end
        check("warm: steps 1/2, 1/16, 1/256 LSB for 15, 15, then on", wrong_steps == 0);
        check("warm: first step within 4 cycles of reset", idle_cycles <= 4);
        check("warm: gear 3 after 30 steps", dut_warm.u_logic.gear == 2'd3);
        check("warm: accumulator at 1032 - 7.5 - 0.9375 - 10/256",
              dut_warm.u_logic.u_integral.acc == 19'(1032 * 256 - 15 * 128 - 15 * 16 - 10));
        check("warm: band held", band_warm === 5'd12);
        early_warm = 1'b0;
        cycles(3);
        acc_before = dut_warm.u_logic.u_integral.acc;
        cycles(10);
        check("warm: early = 0 steps up", dut_warm.u_logic.u_integral.acc == acc_before + 19'd10);

        // EARLY NEAR THE CLOCK EDGE
        write_warm(4'h5, 8'h64);              // gear 3 at 1/4 LSB
        @(negedge clk_warm);
        model_shift    = 4'd6;
        acc_model      = dut_warm.u_logic.u_integral.acc;
        model_decision = dut_warm.u_logic.decision;
        model_errors   = 0;
        jitter_on      = 1'b1;
        model_on       = 1'b1;
        bad_dac        = 0;
        dac_last       = dac_warm;
        repeat (400) begin
          @(posedge clk_warm);
          #2;
          if ((^dac_warm) === 1'bx || int'(dac_warm) > int'(dac_last) + 2 || int'(dac_last) > int'(dac_warm) + 2)
            bad_dac++;
          dac_last = dac_warm;
        end
        model_on  = 1'b0;
        jitter_on = 1'b0;
        cycles(2);
        check("early within 100 ps of the edge: accumulator follows the falling-edge capture",
              model_errors == 0);
        check("early within 100 ps of the edge: dac moves at most 2 a cycle", bad_dac == 0);

        // SATURATION AT FULL SCALE
        write_warm(4'h8, 8'hFE);
        write_warm(4'h9, 8'h07);
        write_warm(4'h0, 8'h04);              // dac override
        cycles(2);
        check("override: dac 2046", dac_warm === 11'd2046);
        write_warm(4'h5, 8'h54);              // gear 3 at 1/8 LSB
        write_warm(4'hC, 8'h02);              // clear lol
        early_warm = 1'b0;
        cycles(3);
        write_warm(4'h0, 8'h00);
        bad_dac = 0;
        repeat (60) begin
          @(posedge clk_warm);
          #2;
          if (dac_warm < 11'd2046) bad_dac++;
        end
        check("full scale: dac never wraps", bad_dac == 0);
        check("full scale: accumulator saturated", dut_warm.u_logic.u_integral.acc == 19'h7FFFF);
        bad_dac = 0;
        repeat (20) begin
          @(posedge clk_warm);
          #2;
          if (dac_warm !== 11'd2047) bad_dac++;
        end
        check("full scale: sigma-delta carry held at 2047", bad_dac == 0);
        check("full scale: clamp flags loss of lock", lol_warm === 1'b1);

        // SATURATION AT ZERO
        write_warm(4'h5, 8'hA4);              // gear 3 at 4 LSB
        early_warm = 1'b1;
        cycles(2);
        bad_dac  = 0;
        dac_last = dac_warm;
        repeat (600) begin
          @(posedge clk_warm);
          #2;
          if (int'(dac_warm) > int'(dac_last) + 1) bad_dac++;
          dac_last = dac_warm;
        end
        check("zero: dac never wraps upward", bad_dac == 0);
        check("zero: accumulator saturated", dut_warm.u_logic.u_integral.acc == 19'd0);
        check("zero: dac at 0", dac_warm === 11'd0);
        write_warm(4'h5, 8'h04);              // gear 3 at 1/256 LSB
        early_warm = 1'b0;
        bad_dac = 0;
        repeat (100) begin
          @(posedge clk_warm);
          #2;
          if (dac_warm > 11'd1) bad_dac++;
        end
        check("zero: fraction dithers between 0 and 1", bad_dac == 0);
        write_warm(4'h5, 8'h04);

        // DIVIDED CLOCK COUNT
        warm_period = 4000.0;
        cycles(180);
        read_warm(4'hD, value);
        check($sformatf("count at 4000 ps: %0d, 64 +- 1", value), value >= 8'd63 && value <= 8'd65);
        warm_period = 3657.0;
        cycles(180);
        read_warm(4'hD, value);
        check($sformatf("count at 3657 ps: %0d, 70 +- 1", value), value >= 8'd69 && value <= 8'd71);
        warm_period = 4414.0;
        cycles(180);
        read_warm(4'hD, value);
        check($sformatf("count at 4414 ps: %0d, 58 +- 1", value), value >= 8'd57 && value <= 8'd59);
        warm_period = 2000.0;
        cycles(180);
        read_warm(4'hD, value);
        check($sformatf("count at 2000 ps: %0d, 128 +- 1", value), value >= 8'd127 && value <= 8'd129);

        // A ring near half its target, as in a search through the slow bands, must not read as a
        // lost reference.
        warm_period = 7800.0;
        watch_lost  = 1'b1;
        cycles(180);
        read_warm(4'hD, value);
        watch_lost  = 1'b0;
        check($sformatf("count at 7800 ps: %0d, 33 +- 1", value), value >= 8'd32 && value <= 8'd34);
        check("divided clock at half rate: no reference loss", !lost_seen);
        warm_period = 4000.0;

        // N WRITES
        write_warm(4'hC, 8'h1F);
        write_warm(4'h1, 8'd12);
        read_warm(4'hC, value);
        check("n = 12 refused, bad_write set", n_warm === 5'd16 && value[4] === 1'b1);
        write_warm(4'hC, 8'h10);
        read_warm(4'hC, value);
        check("bad_write cleared by writing 1", value[4] === 1'b0);
        write_warm(4'h1, 8'd20);
        check("n = 20 refused", n_warm === 5'd16);
        write_warm(4'h1, 8'd0);
        check("n = 0 refused", n_warm === 5'd16);
        write_warm(4'h1, 8'd240);
        check("n = 240 refused", n_warm === 5'd16);
        read_warm(4'hC, value);
        check("bad_write still set", value[4] === 1'b1);
        write_warm(4'h1, 8'd13);
        #1;
        check("n = 13 accepted", n_warm === 5'd13);
        read_warm(4'h2, value);
        check("n = 13 reloads icp", value === 8'd13);
        check("n = 13 reloads pi_i", pi_i_warm === 2'd0);
        check("n = 13 restarts the sequencer", dut_warm.u_logic.state == 4'd0 && settle_warm === 1'b1);
        check("restart turns the pump off", icp_warm === 5'd0);
        write_warm(4'h1, 8'd19);
        check("n = 19 accepted, pi_i 2", n_warm === 5'd19 && pi_i_warm === 2'd2);
        write_warm(4'h1, 8'd17);
        check("n = 17 accepted, pi_i 2", n_warm === 5'd17 && pi_i_warm === 2'd2);
        write_warm(4'h1, 8'd16);
        check("n = 16 accepted, pi_i 1", n_warm === 5'd16 && pi_i_warm === 2'd1);
        write_warm(4'h2, 8'd9);
        read_warm(4'h2, value);
        check("icp written directly", value === 8'd9);
      end
    join

    // COLD SEQUENCE RESULTS
    check($sformatf("cold: done in %0d ns, within 4.5 us", (done_time - start_time) / 1000),
          cal_done_cold === 1'b1 && done_time - start_time < 64'd4_500_000);
    check("cold: no cal_fail", cal_fail_cold === 1'b0);
    check($sformatf("cold: settle for %0d cycles", settle_cycles),
          settle_cycles >= 25 && settle_cycles <= 27);
    check("cold: pump off through bias wait and band search", !pump_seen);
    check("cold: lol never rose during start-up", !lol_seen);
    check($sformatf("cold: band %0d, nearest to target is 12", band_cold), band_cold === 5'd12);
    check($sformatf("cold: dcc %0d, 20 +- 1", dcc_cold), dcc_cold >= 6'd19 && dcc_cold <= 6'd21);
    check($sformatf("cold: dly %0d, 36", dly_cold), dly_cold === 6'd36);
    check("cold: lock", lock_cold === 1'b1);
    check("cold: chop low and cmp_ck parked", chop_cold === 1'b0 && cmp_ck_cold === 1'b0);

    // CODES FROZEN AT DONE
    band_done = band_cold;
    dcc_done  = dcc_cold;
    dly_done  = dly_cold;
    cycles(500);
    check("done: codes frozen", band_cold === band_done && dcc_cold === dcc_done && dly_cold === dly_done);
    check("done: still locked, no lol", lock_cold === 1'b1 && lol_cold === 1'b0);

    // REFERENCE STOPPED
    @(negedge ref_clk);
    run_cold = 1'b0;
    dac_frozen = dac_cold;
    #(200_000);
    check("ref stopped: lock cleared", lock_cold === 1'b0);
    check("ref stopped: lol set", lol_cold === 1'b1);
    check("ref stopped: pump off", icp_cold === 5'd0);
    #(600_000);
    check("ref stopped: dac held", dac_cold === dac_frozen);
    @(negedge ref_clk);
    run_cold = 1'b1;
    cycles(8);
    check("ref back: holdover state", dut_cold.u_logic.state == 4'd9 || dut_cold.u_logic.state == 4'd4);
    fork
      begin : relock
        wait (lock_cold === 1'b1);
      end
      begin
        cycles(1000);
      end
    join_any
    disable fork;
    check("ref back: lock again", lock_cold === 1'b1);
    check("ref back: done kept, codes kept",
          cal_done_cold === 1'b1 && band_cold === band_done && dly_cold === dly_done);
    check("ref back: lol sticky", lol_cold === 1'b1);
    write_cold(4'hC, 8'h02);
    #1;
    check("lol cleared by writing 1", lol_cold === 1'b0);

    // N WRITTEN WHILE LOCKED
    write_cold(4'h1, 8'd17);
    #1;
    check("n = 17 while locked restarts", cal_done_cold === 1'b0 && lock_cold === 1'b0 &&
          settle_cold === 1'b1 && n_cold === 5'd17);
    start_time = $time;
    fork
      begin : second_run
        wait (cal_done_cold === 1'b1 || cal_fail_cold === 1'b1);
      end
      begin
        #(5_000_000);
      end
    join_any
    disable fork;
    check($sformatf("n = 17: done in %0d ns", ($time - start_time) / 1000),
          cal_done_cold === 1'b1 && cal_fail_cold === 1'b0 && $time - start_time < 64'd4_500_000);
    check($sformatf("n = 17: band %0d, 10 or 11", band_cold), (band_cold === 5'd10 || band_cold === 5'd11));
    check("n = 17: icp", icp_cold === 5'd17);

    // CALIBRATION THAT CANNOT SUCCEED
    early_stuck = 1'b1;
    write_cold(4'h0, 8'h01);
    start_time = $time;
    #(4_400_000);
    check("dead detector: no cal_fail before 4.5 us", cal_fail_cold === 1'b0 && cal_done_cold === 1'b0);
    #(200_000);
    check("dead detector: cal_fail at 4.5 us", cal_fail_cold === 1'b1);
    check("dead detector: cal_done low", cal_done_cold === 1'b0);
    check("dead detector: lol set", lol_cold === 1'b1);
    early_stuck = 1'b0;

    // BAND RE-STEP
    // the ring drifts 6.5% slow once acquisition starts, beyond the DAC's 5% window
    write_cold(4'h1, 8'd16);
    start_time = $time;
    write_cold(4'hC, 8'h1F);
    wait (dut_cold.u_logic.state == 4'd3);
    @(negedge ref_clk);
    band_done = band_cold;
    drift = -0.065;
    fork
      begin : restep_run
        wait (cal_done_cold === 1'b1);
      end
      begin
        #(6_000_000);
      end
    join_any
    disable fork;
    check($sformatf("re-step: band %0d after %0d", band_cold, band_done),
          band_cold === band_done - 5'd1 && dut_cold.u_logic.u_sequencer.restep_used === 1'b1);
    check($sformatf("re-step: done in %0d ns, lock", ($time - start_time) / 1000),
          cal_done_cold === 1'b1 && lock_cold === 1'b1 && lol_cold === 1'b0);
    check("re-step: cal_fail only from the 4.5 us time-out",
          cal_fail_cold === ($time - start_time > 64'd4_500_000));
    drift = 0.0;

    // TARGET BEYOND THE FASTEST BAND
    ring_f0 = 3.0e9;
    write_cold(4'h0, 8'h01);
    write_cold(4'hC, 8'h08);
    wait (dut_cold.u_logic.state == 4'd3);
    @(negedge ref_clk);
    check($sformatf("band out of reach: band %0d, cal_fail", band_cold),
          band_cold === 5'd0 && cal_fail_cold === 1'b1 && cal_done_cold === 1'b0);
    ring_f0 = 6.2e9;

    // COLD STARTS AT BOTH ENDS OF N
    // Band 18 is 0.5% above 3.25 GHz, and 4.75 GHz lies midway between bands 7 and 8.
    cold_start(8'd13, "cold start at N = 13", 18, 18);
    cold_start(8'd19, "cold start at N = 19", 7, 8);
    cold_start(8'd16, "cold start at N = 16", 12, 12);

    // COUNT OFF BY ONE IN THE BAND SEARCH
    count_shift = 1;
    cold_start(8'd16, "search counts one high", 11, 13);
    count_shift = -1;
    cold_start(8'd16, "search counts one low", 11, 13);
    count_shift = 0;

    // DUTY OUT OF RANGE
    // 62% needs 48 codes of the 32 that the corrector has below its middle.
    duty_start = 0.62;
    write_cold(4'h0, 8'h01);
    wait_calibration(64'd6_000_000, taken);
    check($sformatf("duty out of range: cal_fail, dcc %0d", dcc_cold), cal_fail_cold === 1'b1 && dcc_cold === 6'd0);
    check($sformatf("duty out of range: calibration ended in %0d ns, within 4.5 us", taken / 1000),
          taken < 64'd4_500_000 && cal_done_cold === 1'b1);
    duty_start = 0.53;

    // DELAY OUT OF RANGE
    theta_start = 50.0;
    write_cold(4'h0, 8'h01);
    wait_calibration(64'd6_000_000, taken);
    check($sformatf("delay out of range: cal_fail, dly %0d", dly_cold), cal_fail_cold === 1'b1 && dly_cold === 6'd63);
    check($sformatf("delay out of range: calibration ended in %0d ns, within 4.5 us", taken / 1000),
          taken < 64'd4_500_000 && cal_done_cold === 1'b1);
    theta_start = 72.0;

    // RESET DURING CALIBRATION
    write_cold(4'h0, 8'h01);
    wait (dut_cold.u_logic.state == 4'd6);
    cycles(20);
    @(negedge ref_clk);
    rst_cold_n = 1'b0;
    #1;
    check("reset in duty trim: chop, cmp_ck and flags low",
          {chop_cold, cmp_ck_cold, cal_done_cold, cal_fail_cold, lock_cold} === 5'b0);
    check("reset in duty trim: codes back to 32, pump off, settle high",
          dcc_cold === 6'd32 && dly_cold === 6'd32 && icp_cold === 5'd0 && settle_cold === 1'b1);
    cycles(4);
    @(negedge ref_clk);
    rst_cold_n = 1'b1;
    fork
      begin
        cycles(4);
        write_cold(4'h6, 8'd64);
      end
    join_none
    wait_calibration(64'd6_000_000, taken);
    check($sformatf("after reset in trim: done in %0d ns, no cal_fail, locked", taken / 1000),
          cal_done_cold === 1'b1 && cal_fail_cold === 1'b0 && lock_cold === 1'b1 && taken < 64'd4_500_000);
    check($sformatf("after reset in trim: dcc %0d, dly %0d, as the first run", dcc_cold, dly_cold),
          dcc_cold >= 6'd19 && dcc_cold <= 6'd21 && dly_cold === 6'd36);

    // ACQUISITION FROM 7% OFF
    // Until lock or a flag the pump stays on and the sequencer acquires. A flag must come well
    // before the 4.5 us time-out, and the ring's own error must fall to half or less. Before the
    // flag, one acquisition pass may drift while the detector slips, by less than 1%.
    fork
      begin : acquire_wait
        wait (acquire_done[0] && acquire_done[1] && acquire_done[2] && acquire_done[3]);
      end
      begin
        #(10_000_000);
      end
    join_any
    disable fork;
    foreach (acquire_done[index]) begin
      case (index)
        0:       name = "warm start, ring 7% fast";
        1:       name = "warm start, ring 7% slow";
        2:       name = "cold start, ring 7% fast";
        default: name = "cold start, ring 7% slow";
      endcase
      check($sformatf("%s: acquisition began and ran 5 us", name), acquire_done[index]);
      check($sformatf("%s: pump on and acquiring until lock or a flag (%0d cycles missed)",
                      name, acquire_missing[index]), acquire_missing[index] == 0);
      check($sformatf("%s: lock or a flag %0.0f ns after acquisition began, within 1200",
                      name, acquire_delay[index]), acquire_delay[index] <= 1200.0);
      check($sformatf("%s: error %0.2f%% at most before lock or a flag, from %0.2f%%",
                      name, 100.0 * acquire_worst[index], 100.0 * acquire_start[index]),
            acquire_worst[index] <= acquire_start[index] + 0.01);
      check($sformatf("%s: error down to %0.2f%% from %0.2f%%, %s",
                      name, 100.0 * acquire_least[index], 100.0 * acquire_start[index],
                      acquire_locked[index] ? "locked" : "not locked"),
            acquire_least[index] <= 0.5 * acquire_start[index]);
    end

    // WHOLE-RUN CHECKS
    check("quadrature calibration alone ran", qcal_tests_done);
    check("no unknown output on the cold instance", !unknown_cold);
    check("no unknown output on the warm instance", !unknown_warm);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule

// ACQUISITION LOOP
// One logic instance in a closed loop whose ring runs SHIFT off 4 GHz when acquisition begins:
// a warm start in the gear-down form of the transistor settling run, or a cold start whose ring
// moves by SHIFT as the sequencer enters acquisition. The proportional path follows a
// three-state PFD pulse by pulse, so the pump holds the ring up to ALPHA off with a static phase
// error, and slips beyond that.
module acquire_loop #(
  parameter bit  WARM  = 1'b1,
  parameter real SHIFT = 0.07,
  parameter real ALPHA = 0.055,
  parameter int  SEED  = 11
) (
  output bit  done,          // RUN after acquisition began
  output real start_error,   // open-loop ring error, as a fraction
  output real least_error,
  output real worst_error,   // largest before lock or a flag
  output real flag_delay,    // ns from the start of acquisition to lock or a flag
  output int  pump_missing,  // cycles before lock or a flag with the pump off or acquisition left
  output bit  locked
);

  localparam real TREF     = 4000.0;
  localparam real RUN      = 5_000_000.0;
  localparam real F0       = 6.2e9;
  localparam real RATIO    = 0.965;
  localparam real DAC_GAIN = 6.84e-5;

  logic        ref_clk = 1'b0;
  logic        ref_run = 1'b0;
  logic        clk;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic        early = 1'b0;
  wire  [4:0]  band, icp, n;
  wire  [10:0] dac;
  wire         settle, lock, lol, cal_done, cal_fail;

  assign clk = ref_clk & ref_run;

  cavquad_cosim #(
    .WARM  (WARM),
    .GEAR0 (WARM ? 1 : 0),
    .DWELL (WARM ? 15 : 32),
    .BAND0 (5'd12),
    .DAC0  (11'd1032)
  ) dut (
    .in_vec   ({clk, rst_n, div, early, 15'd0}),
    .loop_vec ({band, dac, icp, n, settle, lock, lol, cal_done, cal_fail}),
    .aux_vec  ()
  );

  always #(TREF / 2.0) ref_clk = ~ref_clk;

  // RING OFFSET
  // The warm preset (band 12, code 1032) runs exactly SHIFT off. A cold start takes SHIFT on top
  // of the search's residue when acquisition begins.
  real drift = 0.0;

  initial if (WARM) drift = (1.0 + SHIFT) * 4.0e9 / (F0 * RATIO ** 12 * (1.0 + 8.0 * DAC_GAIN)) - 1.0;

  function automatic real ring_error();
    return F0 * RATIO ** real'(band) * (1.0 + (real'(dac) - 1024.0) * DAC_GAIN) * (1.0 + drift) / 4.0e9 - 1.0;
  endfunction

  // THREE-STATE PFD AND PUMP
  // The PFD sees the reference at the detector's sampling instant, so both paths share one
  // lock point. charge is the signed pump time within the last divided period.
  bit   up = 1'b0;
  bit   dn = 1'b0;
  real  since = 0.0;
  real  charge = 0.0;
  event pfd_ref;

  always @(posedge clk) fork begin #(15.0) -> pfd_ref; end join_none

  always @(pfd_ref) begin
    if (dn) begin
      charge = charge - ($realtime - since);
      dn     = 1'b0;
    end else if (!up) begin
      up    = 1'b1;
      since = $realtime;
    end
  end

  // RING AND DIVIDER
  real f_ring;
  real period;

  initial begin : ring
    #(13_000.0);
    forever begin
      if (up) begin
        charge = charge + ($realtime - since);
        up     = 1'b0;
      end else if (dn) begin
        charge = charge - ($realtime - since);
        since  = $realtime;
      end else begin
        dn    = 1'b1;
        since = $realtime;
      end
      f_ring = 4.0e9 * (1.0 + ring_error());
      period = real'(n) * 1.0e12 / f_ring - ALPHA * real'(icp) / 16.0 * charge;
      charge = 0.0;
      if (period < 1000.0) period = 1000.0;
      div = 1'b1;
      #(period / 2.0);
      div = 1'b0;
      #(period / 2.0);
    end
  end

  // bang-bang detector: div sampled 15 ps after the reference edge with 1.5 ps rms noise
  int  seed = SEED;
  real noise;

  always @(posedge clk) begin
    noise = real'($dist_normal(seed, 0, 1500)) / 1000.0;
    fork
      begin
        #(15.0 + noise) early = div;
      end
    join_none
  end

  // RESET AND REFERENCE
  // as in the transistor deck: reset released with the ring running, the reference 10 ns later
  initial begin
    #1 rst_n = 1'b0;
    #(12_000.0) rst_n = 1'b1;
    #(9_700.0) ref_run = 1'b1;
  end

  // MONITOR
  bit  acquiring = 1'b0;
  bit  flagged = 1'b0;
  real start_time;
  real error_now;

  always @(posedge clk) begin
    #1;
    if (!acquiring && !done && (WARM ? dut.u_logic.primed : dut.u_logic.state == 4'd3)) begin
      if (!WARM) drift = SHIFT;
      acquiring    = 1'b1;
      start_time   = $realtime;
      start_error  = ring_error() < 0.0 ? -ring_error() : ring_error();
      least_error  = start_error;
      worst_error  = start_error;
      pump_missing = 0;
    end
    if (acquiring) begin
      error_now = ring_error() < 0.0 ? -ring_error() : ring_error();
      if (error_now < least_error) least_error = error_now;
      if (!flagged) begin
        if (lock || lol || cal_fail) begin
          flagged    = 1'b1;
          flag_delay = ($realtime - start_time) / 1000.0;
        end else begin
          if (error_now > worst_error) worst_error = error_now;
          if (icp !== 5'd16 || !(dut.u_logic.state == 4'd3 || dut.u_logic.state == 4'd4 || dut.u_logic.state == 4'd5)) pump_missing++;
        end
      end
      if (lock) locked = 1'b1;
      if ($realtime - start_time > RUN) begin
        acquiring = 1'b0;
        done      = 1'b1;
        if (!flagged) flag_delay = RUN / 1000.0;
      end
    end
  end

endmodule
