// Bench for the behavioural model of a divide-by-2 cell with an active-low asynchronous reset
// (kind div2_reset, views/verilog/stqa_cells.v).
// Run: iverilog -g2005 -gspecify -DDUT=<cell> -o tb tb_div2_reset.v stqa_cells.v && vvp tb
// Prints one line per check; the last line is "RESULT PASS" or "RESULT FAIL n".
// Also prints "QCHANGE <value> <ns>": each Q change and its time after the last rising CLK edge
// or falling RESET_B edge, for the test to compare with the specify delays.
`timescale 1ns/1ps
module tb;
  reg CLK = 0;
  reg RESET_B = 1;
  wire Q;
  integer fails = 0;
  integer k;
  real t_edge;
  reg exp_q;
  `DUT dut (.Q(Q), .CLK(CLK), .RESET_B(RESET_B));

  task check(input exp, input [8*48-1:0] what);
    begin
      if (Q !== exp) begin
        fails = fails + 1;
        $display("CHECK FAIL %0s: Q=%b expected %b at %0t", what, Q, exp, $time);
      end else
        $display("CHECK ok %0s: Q=%b at %0t", what, Q, $time);
    end
  endtask

  always @(Q) if ($realtime > 0) $display("QCHANGE %b %0.3f", Q, $realtime - t_edge);

  initial begin
    t_edge = 0;
    #1;
    // no reset yet: the state is unknown
    check(1'bx, "Q unknown before the first reset");
    // the reset clears Q at once, with CLK low and no clock edge
    t_edge = $realtime; RESET_B = 0;
    #3 check(1'b0, "cleared by RESET_B low, no clock edge");
    // rising edges while RESET_B is low: Q stays 0
    t_edge = $realtime; CLK = 1; #3 check(1'b0, "held at 0 through a rising edge in reset");
    CLK = 0; #3;
    RESET_B = 1; #3 check(1'b0, "release alone changes nothing");
    exp_q = 1'b0;
    for (k = 0; k < 3; k = k + 1) begin
      #2 t_edge = $realtime; CLK = 1;
      exp_q = ~exp_q;
      #3 check(exp_q, "toggled at the rising edge");
      #2 CLK = 0;
      #1 check(exp_q, "held at the falling edge");
    end
    // Q is 1 here: reset while CLK is low clears it at once
    check(1'b1, "Q = 1 before the reset while CLK is low");
    #2 t_edge = $realtime; RESET_B = 0;
    #3 check(1'b0, "cleared from 1 while CLK is low");
    RESET_B = 1;
    #2 t_edge = $realtime; CLK = 1; #3 check(1'b1, "toggled after the release");
    // reset while CLK is high clears Q at once too
    t_edge = $realtime; RESET_B = 0;
    #3 check(1'b0, "cleared from 1 while CLK is high");
    CLK = 0; #2 RESET_B = 1;
    #2 t_edge = $realtime; CLK = 1; #3 check(1'b1, "toggles after a release");
    if (fails == 0) $display("RESULT PASS");
    else $display("RESULT FAIL %0d", fails);
    $finish;
  end
endmodule
