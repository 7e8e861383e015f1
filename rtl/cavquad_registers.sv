// Register block: configuration, status flags and read-back.
`timescale 1ps/1ps

module cavquad_registers #(
  parameter logic [4:0]  N0         = 5'd16,
  parameter int          DWELL      = 32,
  parameter logic [4:0]  START_BAND = 5'b10000,
  parameter logic [10:0] START_CODE = 11'd1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,          // status flags move only with the sequencer
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  // configuration
  output logic        override_band,
  output logic        override_dac,
  output logic        override_dcc,
  output logic        override_dly,
  output logic [4:0]  ratio,
  output logic [4:0]  pump_code,
  output logic [1:0]  pi_code,
  output logic [15:0] ki,
  output logic [7:0]  dwell,
  output logic [4:0]  band_write,
  output logic [10:0] dac_write,
  output logic [5:0]  dcc_write,
  output logic [5:0]  dly_write,
  output logic        restart,         // start written or N accepted

  // status
  input  logic        lol_set,
  input  logic        fail_set,
  input  logic        fail_clear,
  output logic        lol_flag,
  output logic        fail_flag,

  // read-back only
  input  logic        lock,
  input  logic        cal_done,
  input  logic        holdover,
  input  logic [4:0]  band,
  input  logic [10:0] dac,
  input  logic [5:0]  dcc,
  input  logic [5:0]  dly,
  input  logic [7:0]  count,
  input  logic [1:0]  gear,
  input  logic [3:0]  state
);

  localparam logic [15:0] KI_DEFAULT = 16'h047A;  // shifts 10, 7, 4, 0: 4, 1/2, 1/16, 1/256 LSB

  // ADDRESSES
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_N      = 4'h1;
  localparam logic [3:0] A_ICP    = 4'h2;
  localparam logic [3:0] A_PI     = 4'h3;
  localparam logic [3:0] A_KI01   = 4'h4;
  localparam logic [3:0] A_KI23   = 4'h5;
  localparam logic [3:0] A_DWELL  = 4'h6;
  localparam logic [3:0] A_BAND   = 4'h7;
  localparam logic [3:0] A_DACLO  = 4'h8;
  localparam logic [3:0] A_DACHI  = 4'h9;
  localparam logic [3:0] A_DCC    = 4'hA;
  localparam logic [3:0] A_DLY    = 4'hB;
  localparam logic [3:0] A_STATUS = 4'hC;
  localparam logic [3:0] A_COUNT  = 4'hD;
  localparam logic [3:0] A_STATE  = 4'hE;

  function automatic logic [1:0] pi_default(input logic [4:0] value);
    if (value <= 5'd14)      return 2'd0;
    else if (value <= 5'd16) return 2'd1;
    else                     return 2'd2;
  endfunction

  logic n_ok;
  logic n_refuse;
  logic bad_write;
  logic status_write;

  assign n_ok         = (wdata >= 8'd13) && (wdata <= 8'd19);
  assign n_refuse     = we && (addr == A_N) && !n_ok;
  assign restart      = (we && (addr == A_N) && n_ok) || (we && (addr == A_CTRL) && wdata[0]);
  assign status_write = we && (addr == A_STATUS);

  // CONFIGURATION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      override_band <= 1'b0;
      override_dac  <= 1'b0;
      override_dcc  <= 1'b0;
      override_dly  <= 1'b0;
      ratio         <= N0;
      pump_code     <= N0;
      pi_code       <= pi_default(N0);
      ki            <= KI_DEFAULT;
      dwell         <= 8'(DWELL);
      band_write    <= START_BAND;
      dac_write     <= START_CODE;
      dcc_write     <= 6'd32;
      dly_write     <= 6'd32;
    end else if (we) begin
      case (addr)
        A_CTRL: {override_dly, override_dcc, override_dac, override_band} <= wdata[4:1];
        A_N: if (n_ok) begin
          ratio     <= wdata[4:0];
          pump_code <= wdata[4:0];
          pi_code   <= pi_default(wdata[4:0]);
        end
        A_ICP:   pump_code       <= wdata[4:0];
        A_PI:    pi_code         <= wdata[1:0];
        A_KI01:  ki[7:0]         <= wdata;
        A_KI23:  ki[15:8]        <= wdata;
        A_DWELL: dwell           <= wdata;
        A_BAND:  band_write      <= wdata[4:0];
        A_DACLO: dac_write[7:0]  <= wdata;
        A_DACHI: dac_write[10:8] <= wdata[2:0];
        A_DCC:   dcc_write       <= wdata[5:0];
        A_DLY:   dly_write       <= wdata[5:0];
        default: ;
      endcase
    end
  end

  // STATUS
  // An event wins over write-1-to-clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol_flag  <= 1'b0;
      fail_flag <= 1'b0;
      bad_write <= 1'b0;
    end else if (enable) begin
      if (lol_set)                        lol_flag <= 1'b1;
      else if (status_write && wdata[1])  lol_flag <= 1'b0;

      if (fail_set)                       fail_flag <= 1'b1;
      else if (fail_clear)                fail_flag <= 1'b0;
      else if (status_write && wdata[3])  fail_flag <= 1'b0;

      if (n_refuse)                       bad_write <= 1'b1;
      else if (status_write && wdata[4])  bad_write <= 1'b0;
    end
  end

  // READ-BACK
  always_comb begin
    case (addr)
      A_CTRL:   rdata = {3'd0, override_dly, override_dcc, override_dac, override_band, 1'b0};
      A_N:      rdata = {3'd0, ratio};
      A_ICP:    rdata = {3'd0, pump_code};
      A_PI:     rdata = {6'd0, pi_code};
      A_KI01:   rdata = ki[7:0];
      A_KI23:   rdata = ki[15:8];
      A_DWELL:  rdata = dwell;
      A_BAND:   rdata = {3'd0, band};
      A_DACLO:  rdata = dac[7:0];
      A_DACHI:  rdata = {5'd0, dac[10:8]};
      A_DCC:    rdata = {2'd0, dcc};
      A_DLY:    rdata = {2'd0, dly};
      A_STATUS: rdata = {2'd0, holdover, bad_write, fail_flag, cal_done, lol_flag, lock};
      A_COUNT:  rdata = count;
      A_STATE:  rdata = {2'd0, gear, state};
      default:  rdata = 8'd0;
    endcase
  end

endmodule
