// Saturating integral accumulator with a first-order sigma-delta on its fraction.
`timescale 1ps/1ps

module cavquad_integral #(
  parameter logic [10:0] RESET_CODE = 11'd1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,       // preset to load_code and load_fraction
  input  logic [10:0] load_code,
  input  logic [7:0]  load_fraction,
  input  logic        enable,     // one decision this cycle
  input  logic        down,       // early: ring fast
  input  logic [3:0]  shift,      // step of 2^shift fraction LSBs
  output logic [10:0] code,       // integer part
  output logic [18:0] level,      // integer and fraction
  output logic [10:0] dac,
  output logic [6:0]  dac_unary,  // thermometer of dac[10:8] for the DAC's unary elements
  output logic        clamped     // the last step hit an end
);

  localparam logic [20:0] FULL = 21'h07FFFF;

  logic [18:0] acc;                // 11 integer and 8 fraction bits
  logic [20:0] step;
  logic [20:0] wide;
  logic [20:0] raised;
  logic [18:0] acc_next;
  logic        clamp_next;
  logic [8:0]  sigma;
  logic [7:0]  residue;
  logic [11:0] code_next;
  logic [10:0] dac_next;

  assign code  = acc[18:8];
  assign level = acc;

  // STEP AND SATURATION
  assign step   = 21'd1 << shift;
  assign wide   = {2'b00, acc};
  assign raised = wide + step;

  always_comb begin
    acc_next   = acc;
    clamp_next = 1'b0;
    if (load) begin
      acc_next = {load_code, load_fraction};
    end else if (enable && down) begin
      if (wide < step) begin
        acc_next   = '0;
        clamp_next = 1'b1;
      end else begin
        acc_next = acc - step[18:0];
      end
    end else if (enable) begin
      if (raised > FULL) begin
        acc_next   = FULL[18:0];
        clamp_next = 1'b1;
      end else begin
        acc_next = raised[18:0];
      end
    end
  end

  // SIGMA-DELTA ON THE FRACTION
  // The modulator runs on acc_next, so the DAC follows a decision one cycle sooner.
  assign sigma     = {1'b0, acc_next[7:0]} + {1'b0, residue};
  assign code_next = {1'b0, acc_next[18:8]} + {11'd0, sigma[8] & ~load};

  assign dac_next  = code_next[11] ? 11'h7FF : code_next[10:0];

  // DAC LINES
  // Line k is set while the upper code exceeds k. The lines are registered with dac, so the
  // unary elements and the binary bits switch on the same edge without decoding glitches.
  function automatic logic [6:0] unary_lines(input logic [2:0] upper);
    for (int index = 0; index < 7; index++) unary_lines[index] = upper > index;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc       <= {RESET_CODE, 8'h00};
      residue   <= 8'h00;
      dac       <= RESET_CODE;
      dac_unary <= unary_lines(RESET_CODE[10:8]);
      clamped   <= 1'b0;
    end else begin
      acc       <= acc_next;
      residue   <= load ? 8'h00 : sigma[7:0];
      dac       <= dac_next;
      dac_unary <= unary_lines(dac_next[10:8]);
      clamped   <= clamp_next;
    end
  end

endmodule
