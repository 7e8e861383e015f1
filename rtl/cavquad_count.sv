// Count of div_ck edges over a window of reference cycles, returned by handshake.
`timescale 1ps/1ps

module cavquad_count #(
  parameter int WINDOW    = 64,  // reference cycles with the gate open
  parameter int GAP       = 2,   // cycles for the ring to settle before the gate
  parameter int ACK_LIMIT = 31   // cycles to wait for a stopped ring
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_ck,
  input  logic       div_rst_n,
  input  logic       start,
  output logic       busy,
  output logic       valid,       // one cycle, with count
  output logic [7:0] count
);

  typedef enum logic [1:0] {IDLE, SETTLE, GATE, RETURN} phase_t;

  phase_t     phase;
  logic [7:0] timer;
  logic       gate;
  logic       ack_sync;
  logic       ack_seen;

  // DIVIDED CLOCK DOMAIN
  logic       gate_sync;
  logic       gate_last;
  logic [7:0] edges;
  logic [7:0] held;
  logic       ack;

  cavquad_sync u_gate_sync (
    .clk   (div_ck),
    .rst_n (div_rst_n),
    .d     (gate),
    .q     (gate_sync)
  );

  always_ff @(posedge div_ck or negedge div_rst_n) begin
    if (!div_rst_n) begin
      gate_last <= 1'b0;
      edges     <= 8'd0;
      held      <= 8'd0;
      ack       <= 1'b0;
    end else begin
      gate_last <= gate_sync;
      if (gate_sync && !gate_last)
        edges <= 8'd1;
      else if (gate_sync && edges != 8'hFF)
        edges <= edges + 8'd1;
      // held is stable from here until the next gate closes
      if (!gate_sync && gate_last) begin
        held <= edges;
        ack  <= ~ack;
      end
    end
  end

  // REFERENCE DOMAIN
  cavquad_sync u_ack_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (ack),
    .q     (ack_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= IDLE;
      timer    <= 8'd0;
      gate     <= 1'b0;
      ack_seen <= 1'b0;
      valid    <= 1'b0;
      count    <= 8'd0;
    end else begin
      valid <= 1'b0;
      // a toggle outside RETURN is late from a timed-out window and is dropped
      if (phase != RETURN) ack_seen <= ack_sync;
      case (phase)
        IDLE: begin
          timer <= 8'd0;
          if (start) phase <= SETTLE;
        end
        SETTLE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(GAP - 1)) begin
            timer <= 8'd0;
            gate  <= 1'b1;
            phase <= GATE;
          end
        end
        GATE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(WINDOW - 1)) begin
            timer <= 8'd0;
            gate  <= 1'b0;
            phase <= RETURN;
          end
        end
        RETURN: begin
          timer <= timer + 8'd1;
          if (ack_sync != ack_seen) begin
            ack_seen <= ack_sync;
            count    <= held;
            valid    <= 1'b1;
            phase    <= IDLE;
          end else if (timer == 8'(ACK_LIMIT)) begin
            // no divided clock came back, so the ring is taken as stopped
            count <= 8'd0;
            valid <= 1'b1;
            phase <= IDLE;
          end
        end
        default: phase <= IDLE;
      endcase
    end
  end

  assign busy = (phase != IDLE);

endmodule
