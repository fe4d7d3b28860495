`timescale 1ns / 1ps
// nrerl_buf_x1 -- functional model of the nRERL buffer (Lim/Kim/Chae, JSSC 2000,
// Fig. 6(a)). Dual rail with a null state: Y/YB are both 0 between tokens.
//   rising  PHI_FL : the forward path charges Y/YB from A/AB (one of them goes to 1)
//   falling PHI_BI : Y/YB return to null. The charge leaves through the next
//                    stage's backward path (its PHI_BL = our PHI_BI); the
//                    transistor bench shows Y falling with this phase, not with
//                    our own PHI_BL (which only takes away Y's boost and
//                    discharges our input A/AB).
// PHI_FI and PHI_BL gate isolation/backward switches only; they do not move Y.
module nrerl_buf_x1 (A, AB, Y, YB, PHI_FI, PHI_FL, PHI_BL, PHI_BI);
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
      Y <= A;
      YB <= AB;
    end else begin
      Y <= 1'b0;
      YB <= 1'b0;
    end
  end

  // PHI_FI and PHI_BL never move Y/YB; the name tells -Wall this read is
  // on purpose (Verilator exempts *unused* names from UNUSEDSIGNAL).
  wire unused_phases = &{1'b0, PHI_FI, PHI_BL};
endmodule
