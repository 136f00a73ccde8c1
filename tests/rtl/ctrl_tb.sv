// ctrl_tb: self-checking Icarus bench of alnorm_ctrl's search and normal-mode path (R4, R5, R8).
// The TIA is stood in for by its ideal decision: cmp = 1 while the code is below TARGET (the
// resistance still above 10 kOhm). Checks, each counted in `failures`:
//  - for several targets, the search ends with done = 1 and code_out = largest code below target;
//  - cmp toggling right at the sampling edge never lets an unknown into code (R5);
//  - normal mode: clk never toggles, rst_n low or high, trim_in = 0xA5 gives code = 0xA5 with no
//    unknown bit (R4);
//  - after reset every output is known (no x or z);
//  - read mode (test_en and read_en high): code and code_out follow trim_in through gates, with
//    the clock static and rst_n low or high, and with the clock running no search starts;
//  - read_en alone (test_en low) changes nothing: code = trim_in, done and code_out held.
// Prints "ctrl_tb: N passed, M failed".
`timescale 1ns / 1ps
module ctrl_tb;
  logic clk = 1'b0, rst_n = 1'b1, test_en = 1'b0, read_en = 1'b0, cmp = 1'b0;
  logic [7:0] trim_in = 8'h00;
  logic [7:0] code, code_out;
  logic done;
  int failures = 0, checks = 0;
  int target;
  bit clk_on = 1'b0;
  bit edge_noise = 1'b0;

  alnorm_ctrl dut (.*);

  always #500 if (clk_on) clk = ~clk;  // 1 MHz

  // stand-in TIA: decides 300 ns after the code moves. With edge_noise, the code target - 1 is
  // undecided: the comparator's output toggles exactly at every rising clock edge while that code
  // is on trial, so the synchroniser samples a level that changes at its edge (R5).
  always @(code) cmp <= #300 (int'(code) < target);
  always @(posedge clk) if (edge_noise && int'(code) == target - 1) cmp = ~cmp;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("ctrl_tb: FAIL %s (code=%b code_out=%b done=%b)", what, code, code_out, done);
    end
  endtask

  task automatic search(int tgt, bit noisy);
    target = tgt;
    edge_noise = noisy;
    rst_n = 1'b0; test_en = 1'b0; clk_on = 1'b0; clk = 1'b0;
    #1000 rst_n = 1'b1;
    #1000 test_en = 1'b1; clk_on = 1'b1;
    #40000;
    check(done === 1'b1, $sformatf("done after the search, target %0d", tgt));
    if (!noisy)
      check(code_out === 8'(tgt - 1), $sformatf("code_out %0d for target %0d", code_out, tgt));
    else
      check(!$isunknown(code_out) && (code_out == 8'(tgt - 1) || code_out == 8'(tgt - 2)),
            $sformatf("known code %0d next to target %0d with edge noise", code_out, tgt));
    clk_on = 1'b0; test_en = 1'b0; edge_noise = 1'b0;
    #1000;
  endtask

  initial begin
    // reset test: rst_n falls with the clock still; every output is known after it
    #10 rst_n = 1'b0;
    #100;
    check(!$isunknown({code, code_out, done}), "outputs known in reset");
    search(1, 0);      // every trial rejected: code 0
    search(256, 0);    // every trial kept: code 255
    search(163, 0);    // a carry in the middle
    search(129, 0);
    search(128, 0);
    search(90, 1);     // cmp undecided at the sampling edges
    // normal mode with a static clock: code follows trim_in through gates only (R4)
    clk_on = 1'b0; clk = 1'b0; test_en = 1'b0; trim_in = 8'hA5;
    rst_n = 1'b0; #100;
    check(code === 8'hA5, "normal mode, rst_n low, clock static: code = trim_in");
    rst_n = 1'b1; #100;
    check(code === 8'hA5, "normal mode, rst_n high, clock static: code = trim_in");
    trim_in = 8'h3C; #10;
    check(code === 8'h3C, "normal mode follows trim_in with no clock");
    // read mode with a static clock, rst_n low then high: both words are trim_in, done low
    test_en = 1'b1; read_en = 1'b1; trim_in = 8'h96;
    rst_n = 1'b0; #100;
    check(code === 8'h96 && code_out === 8'h96 && done === 1'b0,
          "read mode, rst_n low, clock static: code = code_out = trim_in");
    rst_n = 1'b1; #100;
    check(code === 8'h96 && code_out === 8'h96 && done === 1'b0,
          "read mode, rst_n high, clock static: code = code_out = trim_in");
    trim_in = 8'h69; #10;
    check(code === 8'h69 && code_out === 8'h69, "read mode follows trim_in with no clock");
    // read mode with the clock running for longer than a search: no search starts
    clk_on = 1'b1; #40000;
    check(code === 8'h69 && code_out === 8'h69 && done === 1'b0,
          "read mode, clock running: no search, both words on trim_in");
    clk_on = 1'b0; test_en = 1'b0; read_en = 1'b0; #1000;
    // READ alone in normal mode, after a search: code stays trim_in, done and code_out held
    search(163, 0);
    trim_in = 8'h3C; #10;
    read_en = 1'b1; #10;
    check(code === 8'h3C && code_out === 8'd162 && done === 1'b1,
          "read_en alone, clock static: code = trim_in, the result held");
    clk_on = 1'b1; #10000;
    check(code === 8'h3C && code_out === 8'd162 && done === 1'b1,
          "read_en alone, clock running: code = trim_in, the result held");
    clk_on = 1'b0; read_en = 1'b0;
    $display("ctrl_tb: %0d passed, %0d failed", checks - failures, failures);
    $finish;
  end
endmodule
