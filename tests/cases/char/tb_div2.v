// Bench for the behavioural model of a divide-by-2 cell of kind div2 (views/verilog/stqa_cells.v).
// Run: iverilog -g2005 -gspecify -DDUT=<cell> -o tb tb_div2.v stqa_cells.v && vvp tb
// Prints one line per check; the last line is "RESULT PASS" or "RESULT FAIL n".
// Also prints "QCHANGE <value> <ns>": each Q change and its time after the last rising CLK edge,
// for the test to compare with the specify delays.
`timescale 1ns/1ps
module tb;
  reg CLK = 0;
  wire Q;
  integer fails = 0;
  integer k;
  real t_edge;
  reg exp_q;
  `DUT dut (.Q(Q), .CLK(CLK));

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
    // the power-up assumption: Q = 0 at time 0, never X
    check(1'b0, "Q = 0 at power-up");
    exp_q = 1'b0;
    for (k = 0; k < 4; k = k + 1) begin
      #4 t_edge = $realtime; CLK = 1;       // rising edge: Q toggles
      exp_q = ~exp_q;
      #3 check(exp_q, "toggled at the rising edge");
      #2 CLK = 0;                            // falling edge: Q holds
      #1 check(exp_q, "held at the falling edge");
    end
    // a short clock pulse toggles once; a glitch-free hold while CLK stays high
    #4 t_edge = $realtime; CLK = 1; exp_q = ~exp_q;
    #10 check(exp_q, "one toggle a rising edge, CLK held high");
    CLK = 0; #10 check(exp_q, "no toggle while CLK stays low");
    if (fails == 0) $display("RESULT PASS");
    else $display("RESULT FAIL %0d", fails);
    $finish;
  end
endmodule
