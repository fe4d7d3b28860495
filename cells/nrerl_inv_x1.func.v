`timescale 1ns / 1ps
// nrerl_inv_x1 -- functional model of the nRERL inverter (the Fig. 6(a) buffer
// of Lim/Kim/Chae, JSSC 2000, with its output rails crossed). Dual rail with a
// null state: Y/YB are both 0 between tokens.
//   rising  PHI_FL : the forward path charges YB from A and Y from AB
//   falling PHI_BI : Y/YB return to null (through the next stage's backward path)
// PHI_FI and PHI_BL gate isolation/backward switches only; they do not move Y.
module nrerl_inv_x1 (A, AB, Y, YB, PHI_FI, PHI_FL, PHI_BL, PHI_BI);
  input A, AB, PHI_FI, PHI_FL, PHI_BL, PHI_BI;
  output Y, YB;
  reg Y, YB;

  initial begin
    Y = 1'b0;
    YB = 1'b0;
  end

  // One block drives Y/YB. PHI_BI is low when PHI_FL rises and PHI_FL is
  // low when PHI_BI falls, so PHI_FL's level tells the two edges apart.
  always @(posedge PHI_FL or negedge PHI_BI) begin
    if (PHI_FL) begin
      Y <= AB;
      YB <= A;
    end else begin
      Y <= 1'b0;
      YB <= 1'b0;
    end
  end

  // PHI_FI and PHI_BL never move Y/YB; the name tells -Wall this read is
  // on purpose (Verilator exempts *unused* names from UNUSEDSIGNAL).
  wire unused_phases = &{1'b0, PHI_FI, PHI_BL};
endmodule
