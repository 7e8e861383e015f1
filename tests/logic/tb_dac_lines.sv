// Every DAC code loaded into the accumulator leaves the unary lines at the thermometer of its upper bits.
`timescale 1ps/1ps

module tb_dac_lines;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        load = 1'b0;
  logic [10:0] load_code = '0;
  logic [10:0] code;
  logic [18:0] level;
  logic [10:0] dac;
  logic [6:0]  dac_unary;
  logic        clamped;
  logic [6:0]  expected;
  int          errors = 0;

  cavquad_integral #(.RESET_CODE(11'd1151)) dut (
    .clk           (clk),
    .rst_n         (rst_n),
    .load          (load),
    .load_code     (load_code),
    .load_fraction (8'h00),
    .enable        (1'b0),
    .down          (1'b0),
    .shift         (4'd0),
    .code          (code),
    .level         (level),
    .dac           (dac),
    .dac_unary     (dac_unary),
    .clamped       (clamped)
  );

  always #2000 clk = ~clk;

  function automatic logic [6:0] thermometer(input logic [2:0] upper);
    logic [6:0] lines = '0;
    for (int index = 0; index < upper; index++) lines[index] = 1'b1;
    return lines;
  endfunction

  task automatic check(input logic [10:0] wanted);
    expected = thermometer(wanted[10:8]);
    if (dac !== wanted || dac_unary !== expected) begin
      errors++;
      $display("FAIL code %0d: dac %0d, unary %b, expected %b", wanted, dac, dac_unary, expected);
    end
  endtask

  initial begin
    #500 rst_n = 1'b0;
    #500 check(11'd1151);
    rst_n = 1'b1;
    load  = 1'b1;
    for (int value = 0; value < 2048; value++) begin
      load_code = value[10:0];
      @(posedge clk);
      #100 check(value[10:0]);
    end
    $display("dac_line_errors = %0d", errors);
    $finish;
  end

endmodule
