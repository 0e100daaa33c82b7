`timescale 1ns / 1ps

// the sequencer's full test as a tester applies it, printing the switch code after each tester clock for the model's sweep
module full_test;
  logic       tck = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic       test_full = 1'b1;
  logic [5:0] code = 6'd0;
  logic [5:0] ctl;
  logic       det_en;
  logic       test_done;

  sequencer dut (.*);

  initial begin
    #10 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #10 test_en = 1'b1;
    repeat (64) begin
      #10 tck = 1'b1;
      #10 tck = 1'b0;
      $display("ctl = %0d det_en = %b test_done = %b", ctl, det_en, test_done);
    end
    $finish;
  end
endmodule
