// Packed-vector wrapper of cavquad_logic for ngspice d_cosim under Icarus.
`timescale 1ps/1ps

// Simulation only: hidden from synthesis, so cavquad_logic stays the root of rtl/*.sv.
`ifndef SYNTHESIS

// The Icarus shim of d_cosim moves at most 32 bits a port, so the outputs are split
// in three vectors. The first node of a vector in the d_cosim instance is its MSB.
// Build, with the top named so that vvp holds a single root:
//   iverilog -g2012 -s cavquad_cosim -o logic_cosim.vvp \
//     -Pcavquad_cosim.WARM=1 -Pcavquad_cosim.GEAR0=1 -Pcavquad_cosim.DWELL=15 \
//     -Pcavquad_cosim.BAND0=12 -Pcavquad_cosim.DAC0=1032 rtl/cavquad_*.sv
module cavquad_cosim #(
  parameter bit          WARM           = 1'b0,
  parameter logic [4:0]  BAND0          = 5'd16,
  parameter logic [10:0] DAC0           = 11'd1024,
  parameter int          GEAR0          = 0,
  parameter int          DWELL          = 32,
  parameter logic [4:0]  N0             = 5'd16,
  parameter int          BIAS_CYCLES    = 48,
  parameter int          TIMEOUT_CYCLES = 1125
) (
  input  logic [18:0] in_vec,    // clk rst_n div_ck early duty_hi quad_hi we addr[3:0] wdata[7:0]
  output logic [30:0] loop_vec,  // band[4:0] dac[10:0] icp[4:0] n[4:0] settle lock lol cal_done cal_fail
  output logic [23:0] aux_vec,   // dcc[5:0] dly[5:0] pi_i[1:0] chop cmp_ck rdata[7:0]
  output logic [6:0]  unary_vec   // dac_unary[6:0]
);

  logic [4:0]  band;
  logic [10:0] dac;
  logic [6:0]  dac_unary;
  logic [4:0]  icp;
  logic [4:0]  n;
  logic [5:0]  dcc;
  logic [5:0]  dly;
  logic [1:0]  pi_i;
  logic [7:0]  rdata;
  logic        chop;
  logic        cmp_ck;
  logic        lock;
  logic        lol;
  logic        cal_done;
  logic        cal_fail;
  logic        settle;

  cavquad_logic #(
    .WARM           (WARM),
    .BAND0          (BAND0),
    .DAC0           (DAC0),
    .GEAR0          (GEAR0),
    .DWELL          (DWELL),
    .N0             (N0),
    .BIAS_CYCLES    (BIAS_CYCLES),
    .TIMEOUT_CYCLES (TIMEOUT_CYCLES)
  ) u_logic (
    .clk      (in_vec[18]),
    .rst_n    (in_vec[17]),
    .div_ck   (in_vec[16]),
    .early    (in_vec[15]),
    .duty_hi  (in_vec[14]),
    .quad_hi  (in_vec[13]),
    .we       (in_vec[12]),
    .addr     (in_vec[11:8]),
    .wdata    (in_vec[7:0]),
    .rdata    (rdata),
    .band     (band),
    .dac      (dac),
    .dac_unary(dac_unary),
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

  assign loop_vec = {band, dac, icp, n, settle, lock, lol, cal_done, cal_fail};
  assign aux_vec  = {dcc, dly, pi_i, chop, cmp_ck, rdata};
  assign unary_vec = dac_unary;

endmodule

`endif
