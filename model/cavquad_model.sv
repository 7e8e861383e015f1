// Real-number model of the cavquad PLL and lane, closed around the unchanged logic.
`timescale 1ps/1fs

module cavquad_model #(
  parameter bit          WARM  = 1'b0,
  parameter logic [4:0]  BAND0 = 5'd16,
  parameter logic [10:0] DAC0  = 11'd1024,
  parameter int          GEAR0 = 0,
  parameter logic [4:0]  N0    = 5'd16
);

  // CONSTANTS
  localparam real TREF    = 4.0e-9;
  localparam real NEVER   = 1.0;        // s, beyond any run
  localparam real T_LOGIC = 100.0e-12;  // clk to the logic's outputs at the analog blocks
  localparam real T_LANE  = 200.0e-12;  // cmp_ck to the lane's decisions
  localparam int  FRACTION_CYCLE = 3;   // reference cycles from a warm reset to the accumulator's release

  // FITTED PARAMETERS
  real band_hz [0:31];      // ring at the DAC centre, vfine at vcm, pump idle
  real dac_rel [0:2047];    // relative frequency of each DAC code against the centre
  real kf_rel;              // Kf / f, 1/V
  real rp, cp2;             // proportional filter
  real tau_p;               // Rp Cp2
  real i_up [13:19];        // pump currents at icp = N
  real i_dn [13:19];
  real vcm_shift [13:19];   // vcm moved by the enabled pump's idle current
  real div_duty [13:19];    // divider high time over its period
  real t_reset;             // PFD reset pulse
  real pfd_skew;            // PFD's reference against the detector's
  real bb_offset;           // detector sampling instant after the reference edge
  real bb_dead;             // detector dead band, either side of the div edge
  real feed_release;        // ring frequency error at release, relative
  real feed_final;          // ring frequency error with the feed filter settled
  real feed_tau;
  real skew_dcc32, skew_step_low, skew_step_high;     // degrees, and degrees a code below and above 32
  real theta_dly32, theta_step_low, theta_step_high;
  real skew_trip0, skew_trip1, quad_trip;              // duty detector with chop low and high, quadrature detector
  real duty_above0, duty_above1, quad_above;           // each decision above its trip, 0 or 1
  real spacing1, spacing3;                             // ck90 to ck180 and ck270 to ck0, which dcc leaves in place
  bit  lane_fitted;

  // RUN CONTROL
  real sigma;               // Gaussian jitter at the detector, s rms
  real t_release_rst;       // rst_n release
  real phase0;              // warm start: first div edge after the first reference edge
  real v0;                  // warm start: vfine - vcm
  real fraction0;           // warm start: accumulator fraction, 0 to 1
  real step_size;           // reference phase step
  int  step_cycle;
  int  cycles;
  int  seed;
  bit  trace_states;
  bit  feed_settled;        // the feed filter settled long ago, as in a loop that has run locked

  // reference phase modulation, one segment a line: first cycle, frequency, amplitude
  int  pm_count;
  int  pm_start [0:63];
  real pm_freq [0:63];
  real pm_amp [0:63];

  // LOGIC
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_ck = 1'b0;
  logic        early = 1'b0;
  logic        duty_hi = 1'b0;
  logic        quad_hi = 1'b0;
  logic [7:0]  rdata;
  logic [4:0]  band;
  logic [10:0] dac;
  logic [4:0]  icp;
  logic [4:0]  n;
  logic [5:0]  dcc;
  logic [5:0]  dly;
  logic [1:0]  pi_i;
  logic        chop;
  logic        cmp_ck;
  logic        lock;
  logic        lol;
  logic        cal_done;
  logic        cal_fail;
  logic        settle;

  cavquad_logic #(
    .WARM  (WARM),
    .BAND0 (BAND0),
    .DAC0  (DAC0),
    .GEAR0 (GEAR0),
    .N0    (N0)
  ) u_logic (
    .clk      (clk),
    .rst_n    (rst_n),
    .div_ck   (div_ck),
    .early    (early),
    .duty_hi  (duty_hi),
    .quad_hi  (quad_hi),
    .addr     (4'hE),
    .wdata    (8'd0),
    .we       (1'b0),
    .rdata    (rdata),
    .band     (band),
    .dac      (dac),
    .dac_unary(),
    .icp      (icp),
    .n        (n),
    .dcc      (dcc),
    .dly      (dly),
    .pi_i     (pi_i),
    .chop     (chop),
    .cmp_ck   (cmp_ck),
    .lock     (lock),
    .lol      (lol),
    .cal_done (cal_done),
    .cal_fail (cal_fail),
    .settle   (settle)
  );

  // PARAMETER FILE
  // One "name index value" a line; every name must be known and every table entry set.
  localparam real UNSET = -1.0e300;

  task automatic clear_fit();
    foreach (band_hz[i]) band_hz[i] = UNSET;
    foreach (dac_rel[i]) dac_rel[i] = UNSET;
    for (int i = 13; i <= 19; i++) begin
      i_up[i] = UNSET; i_dn[i] = UNSET; vcm_shift[i] = UNSET; div_duty[i] = UNSET;
    end
    kf_rel = UNSET; rp = UNSET; cp2 = UNSET; t_reset = UNSET; pfd_skew = UNSET;
    bb_offset = UNSET; bb_dead = UNSET;
    feed_release = UNSET; feed_final = UNSET; feed_tau = UNSET;
    skew_dcc32 = UNSET; skew_step_low = UNSET; skew_step_high = UNSET;
    theta_dly32 = UNSET; theta_step_low = UNSET; theta_step_high = UNSET;
    skew_trip0 = UNSET; skew_trip1 = UNSET; quad_trip = UNSET;
    duty_above0 = UNSET; duty_above1 = UNSET; quad_above = UNSET;
    spacing1 = UNSET; spacing3 = UNSET;
  endtask

  // every lane entry or none; a fit without the lane serves runs that never clock its detectors
  function automatic int lane_entries();
    real values [14];
    int  count;
    values = '{skew_dcc32, skew_step_low, skew_step_high, theta_dly32, theta_step_low, theta_step_high,
               skew_trip0, skew_trip1, quad_trip, duty_above0, duty_above1, quad_above, spacing1, spacing3};
    count = 0;
    foreach (values[i]) if (values[i] != UNSET) count++;
    return count;
  endfunction

  // a fit may cover some N only; a run that reaches another stops
  function automatic bit modulus_fitted(input int m);
    return i_up[m] != UNSET && i_dn[m] != UNSET && vcm_shift[m] != UNSET && div_duty[m] != UNSET;
  endfunction

  function automatic bit complete();
    foreach (band_hz[i]) if (band_hz[i] == UNSET) return 1'b0;
    foreach (dac_rel[i]) if (dac_rel[i] == UNSET) return 1'b0;
    if (!modulus_fitted(N0)) return 1'b0;
    return kf_rel != UNSET && rp != UNSET && cp2 != UNSET && t_reset != UNSET && pfd_skew != UNSET &&
           bb_offset != UNSET && bb_dead != UNSET &&
           feed_release != UNSET && feed_final != UNSET && feed_tau != UNSET &&
           (lane_entries() == 0 || lane_entries() == 14);
  endfunction

  function automatic bit is_decision(input real value);
    return value == 0.0 || value == 1.0;
  endfunction

  task automatic read_fit(input string path);
    int    fd, got, index, entries;
    string name;
    real   value;
    entries = 0;
    clear_fit();
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open the fit %s", path);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (got != 3) begin
        if (!$feof(fd)) $fatal(1, "model: unreadable line in %s", path);
      end else begin
        entries++;
        if (name == "band_hz")              band_hz[index] = value;
        else if (name == "dac_rel")         dac_rel[index] = value;
        else if (name == "kf_rel")          kf_rel = value;
        else if (name == "rp")              rp = value;
        else if (name == "cp2")             cp2 = value;
        else if (name == "i_up")            i_up[index] = value;
        else if (name == "i_dn")            i_dn[index] = value;
        else if (name == "vcm_shift")       vcm_shift[index] = value;
        else if (name == "div_duty")        div_duty[index] = value;
        else if (name == "t_reset")         t_reset = value;
        else if (name == "pfd_skew")        pfd_skew = value;
        else if (name == "bb_offset")       bb_offset = value;
        else if (name == "bb_dead")         bb_dead = value;
        else if (name == "feed_release")    feed_release = value;
        else if (name == "feed_final")      feed_final = value;
        else if (name == "feed_tau")        feed_tau = value;
        else if (name == "skew_dcc32")      skew_dcc32 = value;
        else if (name == "skew_step_low")   skew_step_low = value;
        else if (name == "skew_step_high")  skew_step_high = value;
        else if (name == "theta_dly32")     theta_dly32 = value;
        else if (name == "theta_step_low")  theta_step_low = value;
        else if (name == "theta_step_high") theta_step_high = value;
        else if (name == "skew_trip0")      skew_trip0 = value;
        else if (name == "skew_trip1")      skew_trip1 = value;
        else if (name == "quad_trip")       quad_trip = value;
        else if (name == "duty_above0")     duty_above0 = value;
        else if (name == "duty_above1")     duty_above1 = value;
        else if (name == "quad_above")      quad_above = value;
        else if (name == "spacing1")        spacing1 = value;
        else if (name == "spacing3")        spacing3 = value;
        else $fatal(1, "model: unknown fit entry %s", name);
      end
    end
    $fclose(fd);
    if (!complete()) $fatal(1, "model: the fit %s leaves an entry unset", path);
    tau_p = rp * cp2;
    if (!(rp > 0.0 && cp2 > 0.0 && kf_rel > 0.0 && feed_tau > 0.0)) $fatal(1, "model: Rp, Cp2, Kf and the feed's time constant must be positive");
    lane_fitted = lane_entries() != 0;
    if (lane_fitted && !(is_decision(duty_above0) && is_decision(duty_above1) && is_decision(quad_above)))
      $fatal(1, "model: the lane's decisions above its trips must be 0 or 1");
  endtask

  task automatic read_modulation(input string path);
    int fd, got, start;
    real frequency, amplitude;
    pm_count = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open the modulation plan %s", path);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%d %f %f\n", start, frequency, amplitude);
      if (got == 3) begin
        if (pm_count == 64) $fatal(1, "model: more than 64 modulation segments");
        pm_start[pm_count] = start;
        pm_freq[pm_count]  = frequency;
        pm_amp[pm_count]   = amplitude;
        pm_count++;
      end else if (!$feof(fd)) $fatal(1, "model: unreadable line in %s", path);
    end
    $fclose(fd);
  endtask

  // REFERENCE PHASE, s
  function real reference_phase(input int k);
    real phase;
    phase = (k >= step_cycle) ? step_size : 0.0;
    for (int segment = pm_count - 1; segment >= 0; segment--)
      if (k >= pm_start[segment]) begin
        phase += pm_amp[segment] * $sin(6.283185307179586 * pm_freq[segment] * real'(k - pm_start[segment]) * TREF);
        break;
      end
    return phase;
  endfunction

  // RING AND PROPORTIONAL PATH
  // f = f_band (1 + dac_rel + kf_rel (v + vcm_shift) + feed), v = vfine - vcm.
  // Cp2 dv/dt = i - v / Rp, with i constant between events.
  real now;               // s, time of the state below
  real theta;             // divided phase in div periods, integer at div's rising edge
  real v;
  real pump;              // A into vfine
  real f_band;
  real f_static;          // ring frequency without the Rp term
  real feed;
  real t_settle_fall;
  bit  running;
  bit  up, dn;
  bit  div_level;
  int  ratio;                // divider, taken from n at div's rising edge
  int  modulus;              // pump values, taken from n at once


  // divided phase gained over dt
  function real phase_gain(input real dt);
    real v_end, decay;
    v_end = pump * rp;
    decay = $exp(-dt / tau_p);
    return (f_static * dt + f_band * kf_rel * (v_end * dt + (v - v_end) * tau_p * (1.0 - decay))) / real'(ratio);
  endfunction

  function real rate_after(input real dt);
    real v_end;
    v_end = pump * rp;
    return (f_static + f_band * kf_rel * (v_end + (v - v_end) * $exp(-dt / tau_p))) / real'(ratio);
  endfunction

  // time for the divided phase to reach target, Newton on a monotonic phase
  function real time_to(input real target);
    real dt, error, rate;
    if (!running) return NEVER;
    rate = rate_after(0.0);
    if (rate <= 0.0) $fatal(1, "model: the ring has stopped at %g s", now);
    dt = (target - theta) / rate;
    for (int i = 0; i < 30; i++) begin
      error = phase_gain(dt) - (target - theta);
      rate  = rate_after(dt);
      if (rate <= 0.0) $fatal(1, "model: the ring stops within an interval at %g s", now);
      dt = dt - error / rate;
      if (error < 1.0e-12 && error > -1.0e-12) break;
    end
    return dt < 0.0 ? 0.0 : dt;
  endfunction

  task advance(input real t);
    real dt, v_end;
    dt = t - now;
    if (dt > 0.0) begin
      if (running) theta += phase_gain(dt);
      v_end = pump * rp;
      v     = v_end + (v - v_end) * $exp(-dt / tau_p);
      now   = t;
    end
  endtask

  task update_frequency();
    real elapsed;
    if (n >= 5'd13 && n <= 5'd19) modulus = int'(n);
    if (!modulus_fitted(modulus)) $fatal(1, "model: the fit has no entries for N = %0d", modulus);
    if (!running) ratio = modulus;
    f_band = band_hz[band];
    feed   = 0.0;
    if (running && feed_settled) begin
      feed = feed_final;
    end else if (running) begin
      elapsed = now - t_settle_fall;
      feed    = feed_release * $exp(-elapsed / feed_tau) + feed_final * (1.0 - $exp(-elapsed / feed_tau));
    end
    f_static = f_band * (1.0 + dac_rel[dac] + feed + ((icp != 5'd0) ? kf_rel * vcm_shift[modulus] : 0.0));
    pump     = (icp == 5'd0) ? 0.0 : (up ? i_up[modulus] : 0.0) - (dn ? i_dn[modulus] : 0.0);
  endtask

  // LANE
  // Skew (ck0 to ck90 less ck180 to ck270) against dcc and theta (ck1p to ck2p, the XOR's mean) against dly,
  // each linear on either side of code 32. Spacings ck0 to ck90, ck90 to ck180, ck180 to ck270 and back to ck0,
  // then the interpolators' inputs ck1p to ck2p and ck2p to ck1n, in degrees.
  real lane_skew, lane_theta;
  real spacing [0:5];
  int  order_errors = 0;

  task automatic check_phase_order();
    if (!lane_fitted) $fatal(1, "model: the fit has no lane, and the logic reached it at %g s", now);
    lane_skew  = skew_dcc32 + real'(int'(dcc) - 32) * ((dcc < 6'd32) ? skew_step_low : skew_step_high);
    lane_theta = theta_dly32 + real'(int'(dly) - 32) * ((dly < 6'd32) ? theta_step_low : theta_step_high);
    spacing[0] = (360.0 - spacing1 - spacing3 + lane_skew) / 2.0;
    spacing[1] = spacing1;
    spacing[2] = (360.0 - spacing1 - spacing3 - lane_skew) / 2.0;
    spacing[3] = spacing3;
    spacing[4] = lane_theta;
    spacing[5] = 180.0 - lane_theta;
    for (int i = 0; i < 6; i++)
      if (!(spacing[i] > 0.0)) begin
        order_errors++;
        $display("assert %0.3f ns: phases out of order, spacing %0d is %0.2f degrees", $realtime / 1000.0, i, spacing[i]);
      end
  endtask

  always @(posedge cmp_ck) begin : lane
    bit duty_decision, quad_decision;
    check_phase_order();
    if (chop) duty_decision = (lane_skew > skew_trip1) ? (duty_above1 != 0.0) : (duty_above1 == 0.0);
    else      duty_decision = (lane_skew > skew_trip0) ? (duty_above0 != 0.0) : (duty_above0 == 0.0);
    quad_decision = (lane_theta > quad_trip) ? (quad_above != 0.0) : (quad_above == 0.0);
    #(T_LANE * 1.0e12);
    duty_hi = duty_decision;
    quad_hi = quad_decision;
  end

  // ASSERTIONS
  // codes frozen after cal_done, lock held once declared
  int   frozen_errors = 0;
  int   lock_errors = 0;
  bit   frozen = 1'b0;
  bit   locked = 1'b0;
  logic [4:0] band_done;
  logic [5:0] dcc_done, dly_done;

  task automatic check_codes();
    if (cal_done && !frozen) begin
      frozen    = 1'b1;
      band_done = band;
      dcc_done  = dcc;
      dly_done  = dly;
      check_phase_order();
    end
    if (frozen && (band !== band_done || dcc !== dcc_done || dly !== dly_done)) begin
      frozen_errors++;
      $display("assert %0.3f ns: codes moved after cal_done", $realtime / 1000.0);
      band_done = band;
      dcc_done  = dcc;
      dly_done  = dly;
    end
    // one count for each loss, not for each cycle that it lasts
    if (locked && (!lock || lol)) begin
      lock_errors++;
      $display("assert %0.3f ns: lock lost after it was declared (lock %b, lol %b)", $realtime / 1000.0, lock, lol);
      locked = 1'b0;
    end else if (lock && !lol) begin
      locked = 1'b1;
    end
  endtask

  // EVENT LOOP
  int    fd_trace;
  string path;
  int    k;                 // reference cycle
  real   t_ref, t_ref_fall, t_pfd, t_sample, t_logic, t_reset_end, t_rst;
  real   t_next, t_other, noise, last_rise;
  bit    settle_seen, rst_done;
  logic [3:0] state_last;
  logic [7:0] flags_last;

  // Edge targets are kept, not taken from theta, since theta can reach an edge's phase at another
  // event. The edge is solved for only when it falls before the next other event.
  real next_rise;
  real t_edge;

  task predict_div(input real t_other);
    real target;
    target = div_level ? next_rise - 1.0 + div_duty[ratio] : next_rise;
    t_edge = NEVER;
    if (running && theta + phase_gain(t_other - now) >= target) t_edge = now + time_to(target);
  endtask

  task schedule_reference();
    t_ref      = real'(k) * TREF + TREF / 2.0 + reference_phase(k);
    t_ref_fall = t_ref + TREF / 2.0;
    t_pfd      = t_ref + pfd_skew;
    noise      = sigma * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    t_sample   = t_ref + bb_offset + noise;
    t_logic    = t_ref + T_LOGIC;
  endtask

  // BANG-BANG DETECTOR
  // div high at the sampling instant means the ring is early. The decision is taken at the logic's
  // event, T_LOGIC after the reference edge; at most one div edge lies between the two.
  real last_edge;

  function bit detector();
    if (t_sample >= now) $fatal(1, "model: the detector samples %g s after the logic reads it", t_sample - now);
    if (running && t_sample - last_rise < bb_dead && last_rise - t_sample < bb_dead)
      return 1'($random(seed) & 1);
    return (last_edge > t_sample) ? !div_level : div_level;
  endfunction

  task pfd_set(input bit is_up);
    if (is_up) up = 1'b1;
    else       dn = 1'b1;
    if (up && dn && t_reset_end == NEVER) t_reset_end = now + t_reset;
  endtask

  initial begin : run
    // plan
    if (!$value$plusargs("fit=%s", path)) $fatal(1, "model: +fit= is missing");
    read_fit(path);
    pm_count = 0;
    if ($value$plusargs("pm=%s", path)) read_modulation(path);
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "model: +trace= is missing");
    fd_trace = $fopen(path, "w");
    if (fd_trace == 0) $fatal(1, "model: cannot write %s", path);
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model: +cycles= is missing");
    if (!$value$plusargs("sigma=%f", sigma)) $fatal(1, "model: +sigma= is missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("reset=%f", t_release_rst)) t_release_rst = 10.0e-9;
    if (!$value$plusargs("phase0=%f", phase0)) phase0 = 0.0;
    if (!$value$plusargs("v0=%f", v0)) v0 = 0.0;
    if (!$value$plusargs("fraction0=%f", fraction0)) fraction0 = 0.0;
    if (!$value$plusargs("step=%f", step_size)) step_size = 0.0;
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = 1 << 30;
    trace_states = !$test$plusargs("edges_only");
    feed_settled = $test$plusargs("feed_settled");
    ratio = N0;
    modulus = N0;
    if (ratio < 13 || ratio > 19) $fatal(1, "model: N = %0d is outside 13 to 19", ratio);

    // start
    now = 0.0;
    v = WARM ? v0 : 0.0;
    up = 1'b0;
    dn = 1'b0;
    div_level = 1'b0;
    t_reset_end = NEVER;
    k = 0;
    schedule_reference();
    t_rst = t_release_rst;
    rst_done = 1'b0;
    settle_seen = 1'b0;
    last_rise = -NEVER;
    last_edge = -NEVER;
    state_last = 4'hF;
    flags_last = 8'hFF;
    // one femtosecond for the logic's reset values to land
    rst_n = 1'b0;
    #0.001;
    running = WARM;
    t_settle_fall = 0.0;
    theta = 0.0;
    update_frequency();
    // the warm ring's first div edge comes phase0 after the first reference edge
    if (WARM) theta = -phase_gain(t_ref + phase0);
    next_rise = $floor(theta) + 1.0;

    while (k < cycles) begin
      t_other = t_ref;
      if (t_ref_fall < t_other) t_other = t_ref_fall;
      if (t_pfd < t_other) t_other = t_pfd;
      if (t_logic < t_other) t_other = t_logic;
      if (t_reset_end < t_other) t_other = t_reset_end;
      if (!rst_done && t_rst < t_other) t_other = t_rst;
      predict_div(t_other);
      t_next = (t_edge < t_other) ? t_edge : t_other;
      advance(t_next);
      if (t_next * 1.0e12 > $realtime) #(t_next * 1.0e12 - $realtime);

      // reset release
      if (!rst_done && now >= t_rst) begin
        rst_n = 1'b1;
        rst_done = 1'b1;
      end

      // divider edges
      if (now >= t_edge && !div_level) begin
        div_level = 1'b1;
        div_ck = 1'b1;
        last_rise = now;
        last_edge = now;
        next_rise += 1.0;
        if (n >= 5'd13 && n <= 5'd19) ratio = int'(n);
        $fdisplay(fd_trace, "d %.15e", now);
        pfd_set(1'b0);
        update_frequency();
      end else if (now >= t_edge) begin
        last_edge = now;
        div_level = 1'b0;
        div_ck = 1'b0;
      end

      // PFD reset
      if (now >= t_reset_end) begin
        up = 1'b0;
        dn = 1'b0;
        t_reset_end = NEVER;
        update_frequency();
      end

      // reference edges
      if (now >= t_ref) begin
        clk = 1'b1;
        $fdisplay(fd_trace, "r %0d %.15e", k, now);
        t_ref = NEVER;
      end
      if (now >= t_pfd) begin
        pfd_set(1'b1);
        update_frequency();
        t_pfd = NEVER;
      end

      // logic outputs reach the analog blocks, and the detector's decision reaches the logic
      if (now >= t_logic) begin
        // The accumulator's fraction has no parameter, so a warm start sets it directly, once the
        // reset synchroniser has let go of the accumulator.
        if (WARM && fraction0 > 0.0 && k == FRACTION_CYCLE) begin
          force u_logic.u_integral.acc = {DAC0, 8'($rtoi(fraction0 * 256.0))};
          #0.001;
          release u_logic.u_integral.acc;
        end
        early = detector();
        check_codes();
        if (running && settle) running = 1'b0;
        if (!running && !settle && rst_done) begin
          running = 1'b1;
          t_settle_fall = now;
          if (!settle_seen) $fdisplay(fd_trace, "release %.15e", now);
          settle_seen = 1'b1;
        end
        if (icp != 5'd0 && icp != 5'(modulus)) $fatal(1, "model: icp = %0d is neither 0 nor N", icp);
        update_frequency();
        if (trace_states && ({lock, lol, cal_done, cal_fail, 4'd0} != flags_last || rdata[3:0] != state_last)) begin
          $fdisplay(fd_trace, "s %.15e %b %b %b %b %0d %0d %0d %0d %0d %0d", now, lock, lol, cal_done, cal_fail,
                    rdata[3:0], rdata[5:4], band, dac, dcc, dly);
          flags_last = {lock, lol, cal_done, cal_fail, 4'd0};
          state_last = rdata[3:0];
        end
        t_logic = NEVER;
      end

      if (now >= t_ref_fall) begin
        clk = 1'b0;
        k++;
        schedule_reference();
      end

    end

    $fdisplay(fd_trace, "s %.15e %b %b %b %b %0d %0d %0d %0d %0d %0d", now, lock, lol, cal_done, cal_fail,
              rdata[3:0], rdata[5:4], band, dac, dcc, dly);
    $fdisplay(fd_trace, "end %0d %0d %0d %.15e", order_errors, frozen_errors, lock_errors, now);
    $fclose(fd_trace);
    $finish;
  end

endmodule
