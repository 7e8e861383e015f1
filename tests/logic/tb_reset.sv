// Reset test: every output of the logic is known once reset has been applied.
`timescale 1ps/1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        div_ck = 1'b0;
  logic        rst_n;
  logic [7:0]  rdata;
  logic [4:0]  band;
  logic [10:0] dac;
  logic [4:0]  icp;
  logic [4:0]  n;
  logic [5:0]  dcc;
  logic [5:0]  dly;
  logic [1:0]  pi_i;
  logic        chop, cmp_ck, lock, lol, cal_done, cal_fail, settle;
  int          unknown = 0;
  int          samples = 0;

  cavquad_logic dut (
    .clk(clk), .rst_n(rst_n), .div_ck(div_ck), .early(1'b0), .duty_hi(1'b0), .quad_hi(1'b0),
    .addr(4'h0), .wdata(8'h00), .we(1'b0), .rdata(rdata), .band(band), .dac(dac), .icp(icp), .n(n),
    .dcc(dcc), .dly(dly), .pi_i(pi_i), .chop(chop), .cmp_ck(cmp_ck), .lock(lock), .lol(lol),
    .cal_done(cal_done), .cal_fail(cal_fail), .settle(settle)
  );

  always #2000 clk = ~clk;
  always #125 div_ck = ~div_ck;

  // Each bit is tested alone, since a vector's reduction can hide an unknown bit.
  function automatic int unknown_bits(input logic [79:0] word);
    int count = 0;
    for (int bit_index = 0; bit_index < 80; bit_index++)
      if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample;
    unknown += unknown_bits({rdata, band, dac, icp, n, dcc, dly, pi_i, chop, cmp_ck, lock, lol, cal_done,
                             cal_fail, settle, 7'b0});
    samples++;
  endtask

  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1000 sample;
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk);
      sample;
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
