// Self-checking Icarus bench of cavquad_logic, its loops closed around the real-number model.
`timescale 1ps/1fs

package loop_cases;
  typedef enum int {
    COLD,           // cold start
    STUCK,          // detector stuck early
    DUTY_RANGE,     // lane duty beyond the corrector
    DELAY_RANGE,    // lane delay beyond the delay line
    HOLDOVER,       // reference stopped and restored
    N_WRITE,        // N written while locked
    RESET_TRIM,     // reset during the duty trim
    COUNT_HIGH,     // band search counts one high
    COUNT_LOW,      // band search counts one low
    OFF_FAST,       // ring 7% fast as acquisition begins
    OFF_SLOW,       // ring 7% slow as acquisition begins
    FULL_SCALE      // target beyond the fastest band
  } kind_t;
endpackage

module tb_logic #(
  parameter logic [4:0]  WARM_BAND = 5'd16,   // lock point at N = 16, from the fit
  parameter logic [10:0] WARM_CODE = 11'd1024
);

  import loop_cases::*;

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

  // LOOPS AROUND THE MODEL
  // One model instance a case, all running at once on the committed fit. Cold instances start
  // from reset, warm ones in the tracking gear at the fit's lock point with the feed settled.
  localparam int CASES = 14;

  bit finished [CASES];

  loop_case #(.NAME("cold start at N = 13"), .KIND(COLD), .N0(5'd13)) cold_n13 (finished[0]);
  loop_case #(.NAME("cold start at N = 16"), .KIND(COLD), .N0(5'd16)) cold_n16 (finished[1]);
  loop_case #(.NAME("cold start at N = 19"), .KIND(COLD), .N0(5'd19)) cold_n19 (finished[2]);
  loop_case #(.NAME("detector stuck early"), .KIND(STUCK)) stuck (finished[3]);
  loop_case #(.NAME("duty out of range"), .KIND(DUTY_RANGE), .WARM(1'b1), .BAND0(WARM_BAND), .DAC0(WARM_CODE))
    duty_range (finished[4]);
  loop_case #(.NAME("delay out of range"), .KIND(DELAY_RANGE), .WARM(1'b1), .BAND0(WARM_BAND), .DAC0(WARM_CODE))
    delay_range (finished[5]);
  loop_case #(.NAME("holdover"), .KIND(HOLDOVER), .WARM(1'b1), .BAND0(WARM_BAND), .DAC0(WARM_CODE))
    holdover (finished[6]);
  loop_case #(.NAME("n written while locked"), .KIND(N_WRITE), .WARM(1'b1), .BAND0(WARM_BAND), .DAC0(WARM_CODE))
    n_write (finished[7]);
  loop_case #(.NAME("reset in duty trim"), .KIND(RESET_TRIM), .WARM(1'b1), .BAND0(WARM_BAND), .DAC0(WARM_CODE))
    reset_trim (finished[8]);
  loop_case #(.NAME("search counts one high"), .KIND(COUNT_HIGH)) count_high (finished[9]);
  loop_case #(.NAME("search counts one low"), .KIND(COUNT_LOW)) count_low (finished[10]);
  loop_case #(.NAME("ring 7% fast"), .KIND(OFF_FAST)) off_fast (finished[11]);
  loop_case #(.NAME("ring 7% slow"), .KIND(OFF_SLOW)) off_slow (finished[12]);
  loop_case #(.NAME("target beyond the fastest band"), .KIND(FULL_SCALE)) full_scale (finished[13]);

  // REFERENCE CLOCK OF THE UNIT CASES
  logic ref_clk = 1'b0;
  logic clk_warm;

  always #(TREF / 2.0) ref_clk = ~ref_clk;

  assign clk_warm = ref_clk;

  // WARM INSTANCE
  // It goes through the d_cosim wrapper, so its packing is checked here as well, and takes the
  // parameters of the transistor loop run.
  logic        rst_warm_n;
  logic        div_warm;
  logic        early_warm = 1'b1;
  logic [3:0]  addr_warm = 4'd0;
  logic [7:0]  wdata_warm = 8'd0;
  logic        we_warm = 1'b0;
  wire  [7:0]  rdata_warm;
  wire  [4:0]  band_warm, icp_warm, n_warm;
  wire  [10:0] dac_warm;
  wire  [5:0]  dcc_warm, dly_warm;
  wire  [1:0]  pi_i_warm;
  wire         chop_warm, cmp_ck_warm, settle_warm;
  wire         lock_warm, lol_warm, cal_done_warm, cal_fail_warm;

  cavquad_cosim #(.WARM(1'b1), .GEAR0(1), .DWELL(15), .BAND0(5'd12), .DAC0(11'd1032)) dut_warm (
    .in_vec   ({clk_warm, rst_warm_n, div_warm, early_warm, 2'b00, we_warm, addr_warm, wdata_warm}),
    .loop_vec ({band_warm, dac_warm, icp_warm, n_warm, settle_warm, lock_warm, lol_warm, cal_done_warm,
                cal_fail_warm}),
    .aux_vec  ({dcc_warm, dly_warm, pi_i_warm, chop_warm, cmp_ck_warm, rdata_warm})
  );

  // UNKNOWN OUTPUT MONITOR
  // Reduction XOR is used because $isunknown on a concatenation misreads in Icarus.
  logic [66:0] outputs_warm;
  bit          unknown_warm = 1'b0;

  assign outputs_warm = {rdata_warm, band_warm, dac_warm, icp_warm, n_warm, dcc_warm, dly_warm,
                         pi_i_warm, chop_warm, cmp_ck_warm, lock_warm, lol_warm, cal_done_warm,
                         cal_fail_warm, settle_warm};

  always @(negedge ref_clk) begin
    if ((^outputs_warm) === 1'bx) begin
      if (!unknown_warm) $display("unknown output on the warm instance at %0t", $time);
      unknown_warm = 1'b1;
    end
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

  // UNIT CASES
  logic [7:0]  value;
  logic [18:0] acc_before;
  logic [18:0] acc_now;
  int          step_count;
  int          wrong_steps;
  int          idle_cycles;
  int          bad_dac;
  logic [10:0] dac_last;

  initial begin
    $timeformat(-9, 3, " ns", 12);
    rst_warm_n = 1'b0;

    // RESET WITH CLOCKS RUNNING
    cycles(10);
    @(negedge ref_clk);
    check("reset: warm outputs known", (^outputs_warm) !== 1'bx);
    check("reset: warm band preset", band_warm === 5'd12);
    check("reset: warm dac preset", dac_warm === 11'd1032);
    check("reset: warm pump on", icp_warm === 5'd16);
    check("reset: warm settle high while reset is applied", settle_warm === 1'b1);
    check("reset: n default", n_warm === 5'd16);
    check("reset: flags low", {lock_warm, lol_warm, cal_done_warm, cal_fail_warm} === 4'b0);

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

    // WHOLE-RUN CHECKS
    // The loop cases each run a bounded count of their reference cycles. The wait is bounded too,
    // within the model's own stop, so that a case that hangs is reported.
    for (int cycle = 0; cycle < 3000 && !(all_finished() && qcal_tests_done); cycle++) @(posedge ref_clk);
    foreach (finished[index]) check($sformatf("loop case %0d ran to its end", index), finished[index]);
    check("quadrature calibration alone ran", qcal_tests_done);
    check("no unknown output on the warm instance", !unknown_warm);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  function automatic bit all_finished();
    foreach (finished[index]) if (!finished[index]) return 1'b0;
    return 1'b1;
  endfunction

endmodule

// LOOP CASE
// One model instance and the case run on it. The model closes the PLL and the lane around the
// logic; the case reaches the logic's register port, its reset, its clock and its detector input
// by force, since the model ties them off.
module loop_case #(
  parameter              NAME  = "case",
  parameter int          KIND  = 0,
  parameter bit          WARM  = 1'b0,
  parameter logic [4:0]  N0    = 5'd16,
  parameter logic [4:0]  BAND0 = 5'd16,
  parameter logic [10:0] DAC0  = 11'd1024
) (
  output bit finished
);

  import loop_cases::*;

  localparam real F_REF    = 250.0e6;
  localparam real TREF     = 4000.0;    // ps
  localparam int  TIMEOUT  = 1125;      // cycles, 4.5 us
  localparam int  LIMIT    = 1250;      // cycles allowed for a calibration
  localparam int  HOLD     = 300;       // cycles watched after done

  cavquad_model #(.WARM(WARM), .BAND0(BAND0), .DAC0(DAC0), .GEAR0(WARM ? 3 : 0), .N0(N0)) dut ();

  task automatic check(input string label, input bit ok);
    tb_logic.check($sformatf("%0s: %0s", NAME, label), ok);
  endtask

  // DIVIDER RATIO
  // The model's divider keeps N0; n moves it here.

  initial if (WARM) force dut.feed_settled = 1'b1;

  // REGISTER PORT
  // Static tasks, since a force cannot take an automatic variable.
  task write(input logic [3:0] address, input logic [7:0] value);
    @(negedge dut.clk);
    force dut.u_logic.addr  = address;
    force dut.u_logic.wdata = value;
    force dut.u_logic.we    = 1'b1;
    @(negedge dut.clk);
    release dut.u_logic.addr;
    release dut.u_logic.wdata;
    release dut.u_logic.we;
  endtask

  task read(input logic [3:0] address, output logic [7:0] value);
    @(negedge dut.clk);
    force dut.u_logic.addr = address;
    #1;
    value = dut.rdata;
    release dut.u_logic.addr;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge dut.clk);
  endtask

  // BAND LEFT BY THE SEARCH
  // The target must lie within 3.6% of the band's DAC centre, a count off by one included.
  function automatic real band_offset(input int ratio);
    real offset;
    offset = real'(ratio) * F_REF / dut.band_hz[dut.band] - 1.0;
    return offset < 0.0 ? -offset : offset;
  endfunction

  function automatic real ring_error();
    real error;
    error = dut.f_static / (real'(dut.ratio) * F_REF) - 1.0;
    return error < 0.0 ? -error : error;
  endfunction

  // CALIBRATION WATCH
  // Cycles from the start, already gone before the call, until cal_done or cal_fail, at most
  // limit; lol and the pump are watched.
  int  taken;
  bit  lol_seen;
  bit  pump_in_search;

  task automatic watch_calibration(input int limit, input int already = 0);
    taken = already;
    lol_seen = 1'b0;
    pump_in_search = 1'b0;
    while (taken < limit && !dut.cal_done && !dut.cal_fail) begin
      @(posedge dut.clk);
      #1;
      taken++;
      if (dut.lol) lol_seen = 1'b1;
      if (dut.u_logic.state <= 4'd2 && dut.icp != 5'd0) pump_in_search = 1'b1;
    end
  endtask

  // CODES HELD AFTER DONE
  task automatic hold_after_done(input string label);
    logic [4:0] band_done;
    logic [5:0] dcc_done, dly_done;
    bit         moved, dropped;
    band_done = dut.band;
    dcc_done  = dut.dcc;
    dly_done  = dut.dly;
    moved     = 1'b0;
    dropped   = 1'b0;
    repeat (HOLD) begin
      @(posedge dut.clk);
      #1;
      if (dut.band !== band_done || dut.dcc !== dcc_done || dut.dly !== dly_done) moved = 1'b1;
      if (!dut.lock || dut.lol) dropped = 1'b1;
      if (dut.lol) lol_seen = 1'b1;
    end
    check($sformatf("%0s: codes frozen for %0d cycles after done", label, HOLD), !moved);
    check($sformatf("%0s: lock held, lol never rose", label), !dropped && !lol_seen);
  endtask

  task automatic calibrated(input string label, input int ratio, input int limit, input int already = 0);
    watch_calibration(limit, already);
    check($sformatf("%0s: cal_done in %0d ns, within 4.5 us", label, taken * 4), dut.cal_done === 1'b1 && taken < TIMEOUT);
    check($sformatf("%0s: no cal_fail, locked", label), dut.cal_fail === 1'b0 && dut.lock === 1'b1);
    check($sformatf("%0s: band %0d, target %0.2f%% from its centre", label, dut.band, 100.0 * band_offset(ratio)),
          band_offset(ratio) <= 0.036);
    check($sformatf("%0s: icp and pi_i follow N", label),
          dut.icp === 5'(ratio) && dut.u_logic.pi_i === (ratio <= 14 ? 2'd0 : ratio <= 16 ? 2'd1 : 2'd2));
    hold_after_done(label);
  endtask

  task automatic model_assertions(input int order, input int frozen, input int lock);
    check($sformatf("model: %0d phase order errors", dut.order_errors), dut.order_errors == order);
    check($sformatf("model: %0d codes moved after done", dut.frozen_errors), dut.frozen_errors == frozen);
    check($sformatf("model: %0d losses of declared lock, %0d planned", dut.lock_errors, lock), dut.lock_errors == lock);
  endtask

  // SEARCH COUNT OFF BY ONE
  // In the middle of each search window one divided pulse is added or one masked, so every
  // search count reads one off.
  always @(posedge dut.u_logic.u_count.gate) begin
    if ((KIND == COUNT_HIGH || KIND == COUNT_LOW) && (dut.u_logic.state == 4'd1 || dut.u_logic.state == 4'd2)) begin
      #(32.0 * TREF);
      @(negedge dut.div_ck);
      if (KIND == COUNT_HIGH) begin
        #(200.0) force dut.div_ck = 1'b1;
        #(100.0) force dut.div_ck = 1'b0;
        release dut.div_ck;
      end else begin
        force dut.div_ck = 1'b0;
        @(posedge dut.div_level);
        @(negedge dut.div_level);
        release dut.div_ck;
      end
    end
  end

  // CASES
  logic [7:0]  value;
  logic [10:0] dac_held;
  logic [18:0] acc_held;
  logic [4:0]  band_held;
  logic [5:0]  dcc_held, dly_held;
  real         error_start, error_least, error_worst, factor;
  int          missing, flagged_at, drops, dac_top, searched;
  bit          flagged, acc_full, pump_ran;

  initial begin : run
    wait (dut.rst_n === 1'b1);
    @(negedge dut.clk);

    case (KIND)

      // LOCK, CALIBRATION AND HOLD FROM RESET
      COLD: begin
        calibrated("from reset", int'(N0), LIMIT);
        check("pump off through bias wait and band search", !pump_in_search);
        model_assertions(0, 0, 0);
      end

      // NO DECISION EVER BALANCES
      STUCK: begin
        force dut.early = 1'b1;
        watch_calibration(LIMIT);
        while (taken < LIMIT && !dut.cal_fail) begin
          @(posedge dut.clk);
          #1;
          taken++;
        end
        check($sformatf("cal_fail %0d ns from reset, by 4.6 us", taken * 4), dut.cal_fail === 1'b1 && taken <= TIMEOUT + 25);
        check("cal_done low, lol set", dut.cal_done === 1'b0 && dut.lol === 1'b1);
        release dut.early;
      end

      // a skew 10 degrees below both trips at every code
      DUTY_RANGE: begin
        dut.skew_step_low  = 0.0;
        dut.skew_step_high = 0.0;
        dut.skew_dcc32     = (dut.skew_trip0 < dut.skew_trip1 ? dut.skew_trip0 : dut.skew_trip1) - 10.0;
        watch_calibration(LIMIT);
        check($sformatf("cal_fail, dcc %0d at its low end", dut.dcc), dut.cal_fail === 1'b1 && dut.dcc === 6'd0);
        check($sformatf("calibration ended in %0d ns, within 4.5 us", taken * 4), dut.cal_done === 1'b1 && taken < TIMEOUT);
      end

      // theta 10 degrees below the trip at every code
      DELAY_RANGE: begin
        dut.theta_step_low  = 0.0;
        dut.theta_step_high = 0.0;
        dut.theta_dly32     = dut.quad_trip - 10.0;
        watch_calibration(LIMIT);
        check($sformatf("cal_fail, dly %0d at its high end", dut.dly), dut.cal_fail === 1'b1 && dut.dly === 6'd63);
        check($sformatf("calibration ended in %0d ns, within 4.5 us", taken * 4), dut.cal_done === 1'b1 && taken < TIMEOUT);
      end

      // REFERENCE STOPPED AND RESTORED
      // The reference stops at the logic's clock input. The model's PFD keeps its own reference,
      // which acts only until the watchdog turns the pump off.
      HOLDOVER: begin
        calibrated("warm start", int'(N0), LIMIT);
        band_held = dut.band;
        dcc_held  = dut.dcc;
        dly_held  = dut.dly;
        @(negedge dut.clk);
        force dut.clk = 1'b0;
        #(200_000);
        check("ref stopped: lock cleared, lol set, pump off", dut.lock === 1'b0 && dut.lol === 1'b1 && dut.icp === 5'd0);
        acc_held = dut.u_logic.u_integral.acc;
        dac_held = dut.dac;
        #(600_000);
        check("ref stopped: accumulator and dac held",
              dut.u_logic.u_integral.acc === acc_held && dut.dac === dac_held);
        release dut.clk;
        cycles(8);
        #1;
        check($sformatf("ref back: holdover state, %0d", dut.u_logic.state),
              dut.u_logic.state == 4'd9 || dut.u_logic.state == 4'd4);
        for (int cycle = 0; cycle < 1000 && dut.lock !== 1'b1; cycle++) @(posedge dut.clk);
        #1;
        check("ref back: lock again", dut.lock === 1'b1);
        check("ref back: done kept, codes kept",
              dut.cal_done === 1'b1 && dut.band === band_held && dut.dcc === dcc_held && dut.dly === dly_held);
        check("ref back: lol sticky", dut.lol === 1'b1);
        write(4'hC, 8'h02);
        #1;
        check("lol cleared by writing 1", dut.lol === 1'b0);
        cycles(HOLD);
        #1;
        check("lock held after lol cleared", dut.lock === 1'b1 && dut.lol === 1'b0);
        model_assertions(0, 0, 1);
      end

      // N WRITTEN WHILE LOCKED
      N_WRITE: begin
        calibrated("warm start", int'(N0), LIMIT);
        write(4'h1, 8'd12);
        read(4'hC, value);
        check("n = 12 refused, bad_write set, old N kept",
              dut.n === N0 && value[4] === 1'b1 && dut.ratio == int'(N0));
        write(4'h1, 8'd20);
        check("n = 20 refused", dut.n === N0);
        write(4'hC, 8'h10);
        read(4'hC, value);
        check("bad_write cleared by writing 1", value[4] === 1'b0);
        check("refused writes left lock and done", dut.lock === 1'b1 && dut.cal_done === 1'b1 && dut.lol === 1'b0);
        // The restart moves the codes on purpose, so the model's frozen-code assertion is held
        // off through the write and re-arms at the next cal_done.
        force dut.frozen = 1'b0;
        write(4'h1, 8'd17);
        #1;
        check("n = 17 restarts: done and lock low, settle high",
              dut.cal_done === 1'b0 && dut.lock === 1'b0 && dut.settle === 1'b1 && dut.n === 5'd17);
        release dut.frozen;
        calibrated("n = 17", 17, LIMIT);
        model_assertions(0, 0, 1);
      end

      // RESET DURING THE DUTY TRIM
      // The warm instance returns to its preset, so the lock and the trims are run again.
      RESET_TRIM: begin
        for (int cycle = 0; cycle < LIMIT && dut.u_logic.state != 4'd6; cycle++) @(posedge dut.clk);
        cycles(20);
        @(negedge dut.clk);
        force dut.rst_n = 1'b0;
        #1;
        check("chop, cmp_ck and flags low", {dut.chop, dut.cmp_ck, dut.cal_done, dut.cal_fail, dut.lock} === 5'b0);
        check("codes back to 32, settle high", dut.dcc === 6'd32 && dut.dly === 6'd32 && dut.settle === 1'b1);
        cycles(4);
        @(negedge dut.clk);
        force dut.rst_n = 1'b1;
        calibrated("after the reset", int'(N0), LIMIT);
        model_assertions(0, 0, 1);
      end

      // SEARCH COUNT OFF BY ONE
      COUNT_HIGH, COUNT_LOW: begin
        searched = 0;
        while (searched < LIMIT && dut.u_logic.state != 4'd3) begin
          @(posedge dut.clk);
          searched++;
        end
        #1;
        check($sformatf("search ended in state %0d, band %0d, target %0.2f%% from its centre", dut.u_logic.state,
                        dut.band, 100.0 * band_offset(int'(N0))),
              dut.u_logic.state == 4'd3 && band_offset(int'(N0)) <= 0.036);
        check("no cal_fail from the search", dut.cal_fail === 1'b0);
        calibrated("from reset", int'(N0), LIMIT, searched);
      end

      // ACQUISITION FROM 7% OFF
      // Every band moves 7% as acquisition begins. Until lock or a flag the pump stays on and the
      // sequencer acquires; the flag must come within the time-out, and the ring's error must fall
      // to half or less. Before the flag the error may grow by less than 1%.
      OFF_FAST, OFF_SLOW: begin
        for (int cycle = 0; cycle < LIMIT && dut.u_logic.state != 4'd3; cycle++) @(posedge dut.clk);
        @(negedge dut.clk);
        factor = (KIND == OFF_FAST) ? 1.07 : 0.93;
        for (int band = 0; band < 32; band++) dut.band_hz[band] = dut.band_hz[band] * factor;
        @(posedge dut.clk);
        #1;
        error_start = ring_error();
        error_least = error_start;
        error_worst = error_start;
        missing     = 0;
        flagged     = 1'b0;
        flagged_at  = LIMIT;
        for (int cycle = 0; cycle < LIMIT; cycle++) begin
          @(posedge dut.clk);
          #1;
          if (ring_error() < error_least) error_least = ring_error();
          if (!flagged && (dut.lock || dut.lol || dut.cal_fail)) begin
            flagged    = 1'b1;
            flagged_at = cycle;
          end
          if (!flagged) begin
            if (ring_error() > error_worst) error_worst = ring_error();
            if (dut.icp !== N0 || !(dut.u_logic.state == 4'd3 || dut.u_logic.state == 4'd4 || dut.u_logic.state == 4'd5)) missing++;
          end
        end
        check($sformatf("pump on and acquiring until lock or a flag (%0d cycles missed)", missing), missing == 0);
        check($sformatf("lock or a flag %0d ns after acquisition began, within 4.5 us", flagged_at * 4),
              flagged && flagged_at < TIMEOUT);
        check($sformatf("error %0.2f%% at most before lock or a flag, from %0.2f%%", 100.0 * error_worst, 100.0 * error_start),
              error_worst <= error_start + 0.01);
        check($sformatf("error down to %0.2f%% from %0.2f%%, %0s", 100.0 * error_least, 100.0 * error_start,
                        dut.lock ? "locked" : "not locked"), error_least <= 0.5 * error_start);
      end

      // DAC AT FULL SCALE
      // Every band is moved so that band 0 runs 2.8% under the target with the DAC at full scale,
      // beyond the DAC's reach whatever its span.
      FULL_SCALE: begin
        factor = 0.972 * real'(N0) * F_REF / (dut.band_hz[0] * (1.0 + dut.dac_rel[2047]));
        for (int band = 0; band < 32; band++) dut.band_hz[band] = dut.band_hz[band] * factor;
        for (int cycle = 0; cycle < LIMIT && dut.u_logic.state != 4'd3; cycle++) @(posedge dut.clk);
        #1;
        check($sformatf("band %0d, cal_fail from the search", dut.band), dut.band === 5'd0 && dut.cal_fail === 1'b1);
        drops    = 0;
        dac_top  = 0;
        acc_full = 1'b0;
        dac_held = dut.dac;
        for (int cycle = 0; cycle < LIMIT; cycle++) begin
          @(posedge dut.clk);
          #2;
          if (int'(dut.dac) + 64 < int'(dac_held)) drops++;
          if (int'(dut.dac) > dac_top) dac_top = int'(dut.dac);
          if (dut.u_logic.u_integral.acc === 19'h7FFFF) acc_full = 1'b1;
          dac_held = dut.dac;
        end
        check($sformatf("dac reached %0d, full scale", dac_top), dac_top == 2047);
        check("accumulator saturated", acc_full);
        check($sformatf("dac never wrapped (%0d drops)", drops), drops == 0);
        check("lol set", dut.lol === 1'b1);
      end

      default: check("unknown case", 1'b0);
    endcase

    finished = 1'b1;
  end

endmodule
