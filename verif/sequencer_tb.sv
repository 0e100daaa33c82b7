`timescale 1ns / 1ps

module sequencer_tb;

  logic       tck = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       test_full = 1'b0;
  logic [5:0] code = 6'd0;
  logic [5:0] ctl;
  logic       det_en;
  logic       test_done;
  int         failures = 0;
  int         checks = 0;

  sequencer dut (.*);

  always #5 tck = ~tck;

  task automatic expect_outputs(input logic [5:0] want_ctl, input logic want_en, input logic want_done, input string what);
    checks++;
    if ((^{ctl, det_en, test_done}) === 1'bx) begin
      failures++;
      $display("FAIL %s: unknown output ctl=%b det_en=%b test_done=%b", what, ctl, det_en, test_done);
    end else if (ctl !== want_ctl || det_en !== want_en || test_done !== want_done) begin
      failures++;
      $display("FAIL %s: ctl=%0d det_en=%b test_done=%b, expected %0d %b %b", what, ctl, det_en, test_done, want_ctl, want_en, want_done);
    end
  endtask

  function automatic logic [5:0] quick_code(input int n);
    return 6'(16 * (n / 2) + 15 * (n % 2));
  endfunction

  // inputs change away from the rising edge, outputs are sampled just before the next one
  task automatic next_edge();
    @(posedge tck);
    #2;
  endtask

  task automatic run_sequence(input logic full);
    int count = full ? 64 : 8;
    next_edge();
    test_full = full;
    code = 6'd42;
    #1 test_en = 1'b1;
    #1 expect_outputs(6'd42, 1'b1, 1'b0, "before the first edge");
    for (int n = 0; n < count; n++) begin
      next_edge();
      expect_outputs(full ? 6'(n) : quick_code(n), 1'b1, n == count - 1, $sformatf("%s code %0d", full ? "full" : "quick", n));
    end
    repeat (3) begin
      next_edge();
      expect_outputs(6'd63, 1'b1, 1'b1, "held after the last code");
    end
    test_en = 1'b0;
    #1 expect_outputs(6'd42, 1'b0, 1'b0, "test_en released");
  endtask

  initial begin
    // reset with every input defined
    #3 expect_outputs(6'd0, 1'b0, 1'b0, "in reset");
    test_en = 1'b1;
    next_edge();
    expect_outputs(6'd0, 1'b1, 1'b0, "in reset with test_en high");
    test_en = 1'b0;
    rst_n = 1'b1;

    // pass-through with test_en low
    for (int n = 0; n < 64; n++) begin
      code = 6'(n);
      #1 expect_outputs(6'(n), 1'b0, 1'b0, $sformatf("pass-through %0d", n));
      if (n % 8 == 0) next_edge();
    end

    run_sequence(1'b0);
    run_sequence(1'b1);

    // test_en low in mid-sequence restarts it
    next_edge();
    test_full = 1'b0;
    test_en = 1'b1;
    repeat (3) next_edge();
    expect_outputs(quick_code(2), 1'b1, 1'b0, "third quick code");
    test_en = 1'b0;
    next_edge();
    test_en = 1'b1;
    #1 expect_outputs(6'd42, 1'b1, 1'b0, "restart before the first edge");
    next_edge();
    expect_outputs(quick_code(0), 1'b1, 1'b0, "restart first code");

    // asynchronous reset in mid-sequence
    #1 rst_n = 1'b0;
    #1 expect_outputs(6'd42, 1'b1, 1'b0, "asynchronous reset");
    next_edge();
    rst_n = 1'b1;
    next_edge();
    expect_outputs(quick_code(0), 1'b1, 1'b0, "first code after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
