// Packed-vector wrapper of cavquad_qcal for ngspice d_cosim under Icarus.
`timescale 1ps/1ps

// The first node of a vector in the d_cosim instance is its MSB.
module cavquad_qcal_cosim (
  input  logic [4:0]  in_vec,   // clk rst_n start duty_hi quad_hi
  output logic [16:0] out_vec   // dcc[5:0] dly[5:0] chop cmp_ck delay_search done fail
);

  logic [5:0] dcc;
  logic [5:0] dly;
  logic       chop;
  logic       cmp_ck;
  logic       delay_search;
  logic       done;
  logic       fail;

  cavquad_qcal u_qcal (
    .clk          (in_vec[4]),
    .rst_n        (in_vec[3]),
    .start        (in_vec[2]),
    .abort        (1'b0),
    .duty_hi      (in_vec[1]),
    .quad_hi      (in_vec[0]),
    .override_dcc (1'b0),
    .override_dly (1'b0),
    .dcc_write    (6'd0),
    .dly_write    (6'd0),
    .dcc          (dcc),
    .dly          (dly),
    .chop         (chop),
    .cmp_ck       (cmp_ck),
    .delay_search (delay_search),
    .done         (done),
    .fail         (fail)
  );

  assign out_vec = {dcc, dly, chop, cmp_ck, delay_search, done, fail};

  // REPORT
  // A line for each decision that the search keeps and one as done rises, written to a file of their own,
  // since ngspice's progress lines share its log with $display. A decision line gives the code on trial
  // and the comparator levels that the logic took.
  integer report;
  integer decisions = 0;

  initial report = $fopen("qcal_report.txt", "w");

  always @(posedge in_vec[4]) begin
    if (in_vec[3] && u_qcal.decide) begin
      decisions = decisions + 1;
      $fdisplay(report, "qcal decision %0d %0s chop %0d dcc %0d dly %0d duty_hi %0d quad_hi %0d time_ps %0t",
                decisions, delay_search ? "delay" : "duty", chop, dcc, dly, in_vec[1], in_vec[0], $time);
      $fflush(report);
    end
  end

  always @(posedge done) begin
    $fdisplay(report, "qcal result dcc %0d dly %0d done %0d fail %0d decisions %0d time_ps %0t",
              dcc, dly, done, fail, decisions, $time);
    $fflush(report);
  end

endmodule
