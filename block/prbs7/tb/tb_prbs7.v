// Icarus bench for prbs7_par (behavioural, structural or routed netlist).
// Prints one line a clock cycle, sampled mid-cycle (falling edge):
//   "C <cycle> <load> <q[7]..q[0]>"   (q as 4-state binary digits)
// Sequence: PRE cycles with load = 0 (outputs unknown in 4-state simulation), one cycle with
// load = 1 (a single pulse, captured by exactly one rising edge), then RUN free cycles.
// `CLK_PERIOD (ns) comes from spec/spec.yaml through the driver (block/prbs7/scripts/sim.py).
`timescale 1ns/1ps
module tb_prbs7;
`ifndef CLK_PERIOD
  initial begin $display("ERROR CLK_PERIOD not defined"); $finish; end
`define CLK_PERIOD 1.0
`endif
  parameter PRE = 3;
  parameter RUN = 400;
  reg clk = 1'b0;
  reg load = 1'b0;
  wire [7:0] q;
  integer cyc;
  prbs7_par dut (.clk(clk), .load(load), .q(q));
  always #(`CLK_PERIOD / 2.0) clk = ~clk;
  initial begin
    $display("BEGIN PRE=%0d RUN=%0d", PRE, RUN);
    for (cyc = 0; cyc < PRE + 1 + RUN; cyc = cyc + 1) begin
      @(negedge clk);
      $display("C %0d %b %b", cyc, load, q);
      load = (cyc == PRE - 1);   // high from the falling edge before cycle PRE to the next one
    end
    $display("END");
    $finish;
  end
endmodule
