// Quadrature calibration: the delay line search, then the chopped duty search.
`timescale 1ps/1ps

module cavquad_qcal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,         // one cycle, begins a calibration
  input  logic       abort,         // stops a search and clears done and fail
  input  logic       duty_hi,
  input  logic       quad_hi,
  input  logic       override_dcc,
  input  logic       override_dly,
  input  logic [5:0] dcc_write,
  input  logic [5:0] dly_write,
  output logic [5:0] dcc,           // offset binary, 32 is no correction
  output logic [5:0] dly,
  output logic       chop,
  output logic       cmp_ck,
  output logic       delay_search,
  output logic       done,
  output logic       fail
);

  localparam logic [5:0] MIDDLE = 6'b100000;

  typedef enum logic [1:0] {IDLE, DUTY, DELAY} stage_t;

  stage_t     stage,       stage_next;
  logic [2:0] bit_index,   bit_index_next;
  logic [1:0] trim_phase,  trim_phase_next;
  logic [5:0] dcc_code,    dcc_code_next;
  logic [5:0] dly_code,    dly_code_next;
  logic [5:0] duty_first,  duty_first_next;
  logic       chop_q,      chop_next;
  logic       cmp_ck_q,    cmp_ck_next;
  logic       done_q,      done_next;
  logic       fail_q,      fail_next;

  logic       decide;
  logic       trial_high;
  logic [5:0] sar_code;
  logic       sar_last;

  // A final code at 0 or 63 means that every decision went one way, so the wanted code
  // may lie beyond the range.
  function automatic logic at_end(input logic [5:0] value);
    return value == 6'd0 || value == 6'd63;
  endfunction

  // DECISION
  // Four cycles a decision, with cmp_ck at fref/2. The comparators are clocked one and three
  // cycles after the code moves, and only the second result is used, so the detectors' RC
  // filters have had three cycles to settle.
  assign decide   = (trim_phase == 2'd3);
  assign sar_last = (bit_index == 3'd0);

  always_comb begin
    trial_high = (stage == DUTY) ? duty_hi ^ chop_q : quad_hi;
    sar_code   = (stage == DUTY) ? dcc_code : dly_code;
    if (trial_high) sar_code[bit_index] = 1'b0;
    if (!sar_last) sar_code[bit_index - 3'd1] = 1'b1;
  end

  // SEARCH SEQUENCE
  always_comb begin
    stage_next      = stage;
    bit_index_next  = bit_index;
    trim_phase_next = 2'd0;
    dcc_code_next   = dcc_code;
    dly_code_next   = dly_code;
    duty_first_next = duty_first;
    chop_next       = chop_q;
    done_next       = done_q;
    fail_next       = fail_q;

    case (stage)
      // duty search twice, the second with the detector's two paths swapped, keeping the mean
      DUTY: begin
        trim_phase_next = trim_phase + 2'd1;
        if (decide) begin
          if (!sar_last) begin
            bit_index_next = bit_index - 3'd1;
            dcc_code_next  = sar_code;
          end else if (!chop_q) begin
            duty_first_next = sar_code;
            chop_next       = 1'b1;
            bit_index_next  = 3'd5;
            dcc_code_next   = MIDDLE;
          end else begin
            dcc_code_next   = 6'((7'(duty_first) + 7'(sar_code) + 7'd1) >> 1);
            chop_next       = 1'b0;
            trim_phase_next = 2'd0;
            bit_index_next  = 3'd5;
            if (at_end(duty_first) || at_end(sar_code)) fail_next = 1'b1;
            stage_next = IDLE;
            done_next  = 1'b1;
          end
        end
      end

      DELAY: begin
        trim_phase_next = trim_phase + 2'd1;
        if (decide) begin
          dly_code_next = sar_code;
          if (!sar_last) begin
            bit_index_next = bit_index - 3'd1;
          end else begin
            trim_phase_next = 2'd0;
            bit_index_next  = 3'd5;
            if (at_end(sar_code)) fail_next = 1'b1;
            if (override_dcc) begin
              stage_next = IDLE;
              done_next  = 1'b1;
            end else begin
              stage_next    = DUTY;
              chop_next     = 1'b0;
              dcc_code_next = MIDDLE;
            end
          end
        end
      end

      default: ;
    endcase

    // A search is skipped under its override, since the comparator then sees the written
    // code and the search would run to an end. The duty trim acts at the output phase
    // buffers, whose error follows theta, so it is searched after the delay line.
    if (start) begin
      if (!override_dly)      stage_next = DELAY;
      else if (!override_dcc) stage_next = DUTY;
      else                    stage_next = IDLE;
      bit_index_next = 3'd5;
      chop_next      = 1'b0;
      done_next      = override_dcc && override_dly;
      fail_next      = 1'b0;
      if (!override_dly) dly_code_next = MIDDLE;
      if (!override_dcc) dcc_code_next = MIDDLE;
    end

    if (abort) begin
      stage_next      = IDLE;
      trim_phase_next = 2'd0;
      chop_next       = 1'b0;
      done_next       = 1'b0;
      fail_next       = 1'b0;
    end

    cmp_ck_next = (stage_next != IDLE) && trim_phase_next[0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= IDLE;
      bit_index  <= 3'd5;
      trim_phase <= 2'd0;
      dcc_code   <= MIDDLE;
      dly_code   <= MIDDLE;
      duty_first <= MIDDLE;
      chop_q     <= 1'b0;
      cmp_ck_q   <= 1'b0;
      done_q     <= 1'b0;
      fail_q     <= 1'b0;
    end else begin
      stage      <= stage_next;
      bit_index  <= bit_index_next;
      trim_phase <= trim_phase_next;
      dcc_code   <= dcc_code_next;
      dly_code   <= dly_code_next;
      duty_first <= duty_first_next;
      chop_q     <= chop_next;
      cmp_ck_q   <= cmp_ck_next;
      done_q     <= done_next;
      fail_q     <= fail_next;
    end
  end

  // OUTPUTS
  assign dcc          = override_dcc ? dcc_write : dcc_code;
  assign dly          = override_dly ? dly_write : dly_code;
  assign chop         = chop_q;
  assign cmp_ck       = cmp_ck_q;
  assign delay_search = (stage == DELAY);
  assign done         = done_q;
  assign fail         = fail_q;

endmodule
