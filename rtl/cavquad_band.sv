// Band search by frequency count, with the final pick and the single re-step.
`timescale 1ps/1ps

module cavquad_band #(
  parameter logic [4:0] START_BAND = 5'b10000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       begin_search,   // preset the MSB trial
  input  logic       preset,         // restart, back to the middle band
  input  logic       searching,
  input  logic       picking,
  input  logic       result,         // a count for the search has returned
  input  logic [7:0] count,
  input  logic       restep,
  input  logic       slower,         // re-step direction, a higher band is slower
  output logic [4:0] band,
  output logic       searched,       // last bit decided, the pick follows
  output logic       picked,         // band chosen, acquisition follows
  output logic       request,        // start another count
  output logic       fail            // target beyond the fastest or slowest band
);

  localparam logic [7:0] TARGET = 8'd64;

  logic [4:0] band_next;
  logic [2:0] bit_index,   bit_index_next;
  logic       pick_second, pick_second_next;
  logic [7:0] count_first, count_first_next;

  logic [7:0] distance_first;
  logic [7:0] distance_second;

  assign distance_first  = (count_first > TARGET) ? count_first - TARGET : TARGET - count_first;
  assign distance_second = (count > TARGET) ? count - TARGET : TARGET - count;

  always_comb begin
    band_next        = band;
    bit_index_next   = bit_index;
    pick_second_next = pick_second;
    count_first_next = count_first;
    searched         = 1'b0;
    picked           = 1'b0;
    request          = 1'b0;
    fail             = 1'b0;

    // BINARY SEARCH
    // A bit is kept whenever the ring is still at or above target.
    if (searching && result) begin
      if (count < TARGET) band_next[bit_index] = 1'b0;
      request = 1'b1;
      if (bit_index == 3'd0) begin
        searched         = 1'b1;
        pick_second_next = 1'b0;
      end else begin
        band_next[bit_index - 3'd1] = 1'b1;
        bit_index_next = bit_index - 3'd1;
      end
    end

    // PICK
    // The band found and the next slower one are recounted, and the nearer is kept.
    if (picking && result) begin
      if (!pick_second) begin
        count_first_next = count;
        if (band == 5'd31) begin
          if (count > TARGET + 8'd1) fail = 1'b1;
          picked = 1'b1;
        end else begin
          band_next        = band + 5'd1;
          pick_second_next = 1'b1;
          request          = 1'b1;
        end
      end else begin
        if (distance_second >= distance_first) band_next = band - 5'd1;
        if (band == 5'd1 && count_first < TARGET - 8'd1) fail = 1'b1;
        picked = 1'b1;
      end
    end

    // RE-STEP
    if (restep) band_next = slower ? band + 5'd1 : band - 5'd1;

    if (begin_search) begin
      band_next      = 5'b10000;
      bit_index_next = 3'd4;
    end
    if (preset) band_next = 5'b10000;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band        <= START_BAND;
      bit_index   <= 3'd4;
      pick_second <= 1'b0;
      count_first <= 8'd0;
    end else if (enable) begin
      band        <= band_next;
      bit_index   <= bit_index_next;
      pick_second <= pick_second_next;
      count_first <= count_first_next;
    end
  end

endmodule
