`timescale 1ns / 1ps

module sequencer (
    input  logic       tck,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       test_full,
    input  logic [5:0] code,
    output logic [5:0] ctl,
    output logic       det_en,
    output logic       test_done
);

  // step counts the codes applied so far, 0 before the first tck edge
  logic [6:0] step;
  logic [6:0] last;
  logic [5:0] index;
  logic [5:0] quick;

  assign last  = test_full ? 7'd64 : 7'd8;
  assign index = step[5:0] - 6'd1;

  // quick test: fine codes 0 and 15 under each coarse state
  assign quick = {index[2:1], {4{index[0]}}};

  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) step <= '0;
    else if (!test_en) step <= '0;
    else if (step < last) step <= step + 7'd1;
  end

  always_comb begin
    if (!test_en || step == '0) ctl = code;
    else if (test_full) ctl = index;
    else ctl = quick;
  end

  assign det_en    = test_en;
  assign test_done = test_en && step >= last;

endmodule
