`timescale 1ns/100fs
module voles_bench;
  reg CLK = 1'b0, D = 1'b1;
  wire L_HI, RESET_B, Q, Q_N;
  hv_tie_1 tie (.L_HI(L_HI), .L_LO(RESET_B));
  hv_dfrbp_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
  initial begin
    #2 $display("step 0 %b %b", Q, Q_N);
    CLK = 1'b1;
    #2 $display("step 1 %b %b", Q, Q_N);
  end
endmodule
