// Behavioural model of the parallel 2^7-1 PRBS generator (same ports as rtl/prbs7_par.v).
// A 60 mW per Lane, 4 x 23-Gb/s 2^7-1 PRBS Generator (E. Laskin, S. P. Voinigescu), section
// PRBS Generator Design: x^7 + x^6 + 1; lane k holds bit t + 16 k of the sequence at cycle t.
// Taps and load state as derived by block/prbs7/derive_taps.py (taps.json). The registers
// have no reset: they are X until a load, as the flip-flops of the structural netlist.
`timescale 1ns/1ps
module prbs7_par (clk, load, q);
  input clk;
  input load;
  output [7:0] q;
  reg [7:0] q;
  wire [7:0] nxt = {q[1] ^ q[3],   // lane 7: bit t+1+112 = bit t+16 ^ bit t+48
                    q[0] ^ q[2],   // lane 6
                    q[6] ^ q[7],   // lane 5
                    q[5] ^ q[6],   // lane 4
                    q[4] ^ q[5],   // lane 3
                    q[3] ^ q[4],   // lane 2
                    q[2] ^ q[3],   // lane 1
                    q[1] ^ q[2]};  // lane 0: bit t+1 = bit t+16 ^ bit t+32
  always @(posedge clk)
    q <= load ? 8'b0111_1111 : nxt;   // load state: lanes 0..6 = 1, lane 7 = 0
endmodule
