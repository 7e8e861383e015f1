// Reset test: every output of the logic is known once reset has been applied.
`timescale 1ps/1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        div_ck = 1'b0;
  logic        rst_n;
  wire  [30:0] loop_vec;
  wire  [23:0] aux_vec;
  wire  [6:0]  unary_vec;
  int          unknown = 0;
  int          samples = 0;

  cavquad_cosim dut (.in_vec({clk, rst_n, div_ck, 16'd0}), .loop_vec(loop_vec), .aux_vec(aux_vec),
                     .unary_vec(unary_vec));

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
    unknown += unknown_bits({loop_vec, aux_vec, unary_vec, 18'b0});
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
