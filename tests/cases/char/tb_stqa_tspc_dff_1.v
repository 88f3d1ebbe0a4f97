// Bench for the behavioural model of stqa_tspc_dff_1 (views/verilog/stqa_cells.v).
// Run: iverilog -g2005 -gspecify -o tb tb_stqa_tspc_dff_1.v stqa_cells.v && vvp tb
// Prints one line per check; the last line is "RESULT PASS" or "RESULT FAIL n".
// Also prints "DELAY rise <ns>" / "DELAY fall <ns>": CLK rise to Q change, for the test to
// compare with the specify delays.
`timescale 1ns/1ps
module tb;
  reg CLK = 0, D = 0;
  wire Q;
  integer fails = 0;
  real t_edge;
  stqa_tspc_dff_1 dut (.Q(Q), .CLK(CLK), .D(D));

  task check(input exp, input [8*48-1:0] what);
    begin
      if (Q !== exp) begin
        fails = fails + 1;
        $display("CHECK FAIL %0s: Q=%b expected %b at %0t", what, Q, exp, $time);
      end else
        $display("CHECK ok %0s: Q=%b at %0t", what, Q, $time);
    end
  endtask

  // a rising CLK edge at time t (ns) with the period 10 ns; D changes 5 ns after each edge
  always @(Q) if ($realtime > 0) $display("QCHANGE %b %0.3f", Q, $realtime - t_edge);

  initial begin
    #1;
    if (Q !== 1'bx) begin fails = fails + 1; $display("CHECK FAIL Q not X at start: %b", Q); end
    else $display("CHECK ok Q starts X");
    // edge 1 captures D=1
    D = 1; #4;
    t_edge = $realtime; CLK = 1; #5;
    check(1'b1, "captured 1");
    CLK = 0; D = 0; #2;
    check(1'b1, "holds 1 between edges");
    D = 1; #1; D = 0; #1;
    check(1'b1, "holds 1 (D pulse)");
    #1;
    t_edge = $realtime; CLK = 1; #5;
    check(1'b0, "captured 0");
    CLK = 0; D = 1; #3;
    check(1'b0, "holds 0 between edges");
    CLK = 1; #0.001 ; // a rising edge: D=1 was stable 3 ns
    t_edge = $realtime - 0.001;
    #5;
    check(1'b1, "captured 1 again");
    CLK = 0; #1; D = 0; #1;
    check(1'b1, "falling CLK edge does not capture");
    #3;
    if (fails == 0) $display("RESULT PASS");
    else $display("RESULT FAIL %0d", fails);
    $finish;
  end
endmodule
