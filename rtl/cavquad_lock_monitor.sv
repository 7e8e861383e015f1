// Lock detection from balanced decisions and the frequency count, with the loss-of-lock rules.
`timescale 1ps/1ps

module cavquad_lock_monitor (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic tracking,        // gear 3 after the gear-down
  input  logic checking,        // tracking or gear-down, counts are judged
  input  logic paced,           // the gear-down followed a cold acquisition
  input  logic decision,
  input  logic decision_last,
  input  logic result,          // a monitor count has returned
  input  logic count_in_range,
  input  logic clamped,         // the accumulator hit an end
  input  logic clear,           // reference loss or restart
  input  logic restart,
  output logic lock,
  output logic locking,         // lock is declared this cycle
  output logic one_sided,
  output logic assist,          // a run long enough for the larger fine step
  output logic [2:0] taper,     // binary steps that the assist step has come down
  output logic miss             // a loss-of-lock event
);

  localparam logic [6:0] LOCK_LOW   = 7'd24;   // early decisions in a balanced window
  localparam logic [6:0] LOCK_HIGH  = 7'd40;
  localparam logic [4:0] ASSIST_RUN = 5'd3;    // 4 equal decisions

  logic [6:0] track_cycles,  track_cycles_next;
  logic [9:0] settle_cycles, settle_cycles_next;   // tracking cycles of the feed's settling, to 4 us
  logic [4:0] run_length,    run_length_next;
  logic [5:0] window,        window_next;
  logic [6:0] ones,          ones_next;
  logic       count_ok,      count_ok_next;
  logic       count_fresh,   count_fresh_next;
  logic       lock_next;
  logic       lock_held;

  logic [6:0] ones_total;
  logic       window_end;
  logic       balanced;

  assign ones_total = ones + {6'd0, decision};
  assign window_end = (window == 6'd63);
  assign balanced   = (ones_total >= LOCK_LOW) && (ones_total <= LOCK_HIGH);
  assign one_sided  = lock && track_cycles[6] && (run_length == 5'd31);
  assign taper      = (settle_cycles[9:7] < 3'd4) ? 3'd0 : settle_cycles[9:7] - 3'd3;
  assign assist     = paced && tracking && (settle_cycles != 10'h3FF) &&
                      (run_length >= ASSIST_RUN) && (decision == decision_last);

  always_comb begin
    track_cycles_next  = 7'd0;
    settle_cycles_next = 10'd0;
    run_length_next    = 5'd0;
    window_next        = 6'd0;
    ones_next          = 7'd0;
    count_ok_next     = count_ok;
    count_fresh_next  = 1'b0;
    miss              = 1'b0;

    // DECISION WINDOW AND ONE-SIDED RULE
    // The rule is armed once lock is declared, which takes 64 tracking cycles at least. Before
    // that, the tracking gear may still be removing what the gear-down or a restart left, one-sided
    // by design, and a count that misses still sends the sequence back to a frequency step.
    if (tracking) begin
      track_cycles_next  = track_cycles[6] ? track_cycles : track_cycles + 7'd1;
      settle_cycles_next = (settle_cycles == 10'h3FF) ? settle_cycles : settle_cycles + 10'd1;
      run_length_next    = (decision != decision_last) ? 5'd0 :
                           (run_length == 5'd31) ? run_length : run_length + 5'd1;
      window_next        = window + 6'd1;
      ones_next          = window_end ? 7'd0 : ones_total;
      if (one_sided) miss = 1'b1;
    end

    // COUNT CHECK
    if (checking) begin
      count_fresh_next = count_fresh;
      if (result) begin
        count_ok_next    = count_in_range;
        count_fresh_next = 1'b1;
        if (!count_in_range) miss = 1'b1;
      end
    end
    if (clamped) miss = 1'b1;

    if (miss)
      lock_next = 1'b0;
    else if (tracking && window_end && balanced && count_ok && count_fresh)
      lock_next = 1'b1;
    else
      lock_next = lock;

    locking   = lock_next && !lock;
    lock_held = lock_next && !clear;
    if (restart) count_ok_next = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_cycles  <= 7'd0;
      settle_cycles <= 10'd0;
      run_length    <= 5'd0;
      window        <= 6'd0;
      ones          <= 7'd0;
      count_ok      <= 1'b0;
      count_fresh   <= 1'b0;
      lock          <= 1'b0;
    end else if (enable) begin
      track_cycles  <= track_cycles_next;
      settle_cycles <= settle_cycles_next;
      run_length    <= run_length_next;
      window        <= window_next;
      ones          <= ones_next;
      count_ok      <= count_ok_next;
      count_fresh   <= count_fresh_next;
      lock          <= lock_held;
    end
  end

endmodule
