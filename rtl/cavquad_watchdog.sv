// Reference-loss watchdog clocked by the divided ring clock.
`timescale 1ps/1ps

module cavquad_watchdog #(
  parameter int BEAT    = 4,   // reference cycles between beat toggles
  parameter int LIMIT   = 32,  // divided cycles without a beat toggle
  parameter int RECOVER = 64   // divided cycles of steady beats to clear
) (
  input  logic clk,
  input  logic rst_n,
  input  logic div_ck,
  input  logic div_rst_n,
  output logic ref_lost
);

  logic [1:0] beat_phase;
  logic       beat;
  logic       beat_sync;
  logic       beat_last;
  logic [5:0] quiet;
  logic [6:0] steady;

  // REFERENCE BEAT
  // The beat toggles every BEAT reference cycles. A beat toggled every cycle reads as a steady
  // level when div_ck runs near half the reference rate (a ring near half its target), and
  // the watchdog then fires with the reference running. With BEAT = 4 every half beat holds a
  // divided edge from fref/4 upward, and a normal gap stays below LIMIT/2 up to 4 times fref.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beat_phase <= 2'd0;
      beat       <= 1'b0;
    end else begin
      beat_phase <= beat_phase + 2'd1;
      if (beat_phase == 2'(BEAT - 1)) begin
        beat_phase <= 2'd0;
        beat       <= ~beat;
      end
    end
  end

  cavquad_sync u_beat_sync (
    .clk   (div_ck),
    .rst_n (div_rst_n),
    .d     (beat),
    .q     (beat_sync)
  );

  // QUIET TIME AND HOLDOVER
  // ref_lost is held for RECOVER cycles after the beat returns, so the clk domain
  // sees it through its synchroniser once its own clock restarts.
  always_ff @(posedge div_ck or negedge div_rst_n) begin
    if (!div_rst_n) begin
      beat_last <= 1'b0;
      quiet     <= 6'd0;
      steady    <= 7'd0;
      ref_lost  <= 1'b0;
    end else begin
      beat_last <= beat_sync;
      if (beat_sync != beat_last)
        quiet <= 6'd0;
      else if (quiet != 6'h3F)
        quiet <= quiet + 6'd1;

      if (!ref_lost) begin
        steady <= 7'd0;
        if (quiet == 6'(LIMIT - 1)) ref_lost <= 1'b1;
      end else if (quiet >= 6'(LIMIT / 2)) begin
        steady <= 7'd0;
      end else if (steady == 7'(RECOVER - 1)) begin
        ref_lost <= 1'b0;
      end else begin
        steady <= steady + 7'd1;
      end
    end
  end

endmodule
