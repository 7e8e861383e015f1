// Stand-in logic for the reset test's own test: two output bits are left unknown.
`timescale 1ps/1ps

module cavquad_logic #(
  parameter bit WARM = 1'b0, parameter logic [4:0] BAND0 = 5'd16, parameter logic [10:0] DAC0 = 11'd1024,
  parameter int GEAR0 = 0, parameter int DWELL = 32, parameter logic [4:0] N0 = 5'd16,
  parameter int BIAS_CYCLES = 25, parameter int TIMEOUT_CYCLES = 1125
) (
  input  logic        clk, rst_n, div_ck, early, duty_hi, quad_hi,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [4:0]  band,
  output logic [10:0] dac,
  output logic [6:0]  dac_unary,
  output logic [4:0]  icp, n,
  output logic [5:0]  dcc, dly,
  output logic [1:0]  pi_i,
  output logic        chop, cmp_ck, lock, lol, cal_done, cal_fail, settle
);
  assign {rdata, band, dac_unary, icp, n, dcc, dly, pi_i, chop, cmp_ck, lock, lol, cal_done, cal_fail} = '0;
  assign dac = {7'd0, 1'bz, 3'd0};
  assign settle = 1'bx;
endmodule
