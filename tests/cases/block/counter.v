// The kit logic of the test block: a mod-MODULUS counter, synthesized by the
// flow into kit cells. It counts clk edges 0 .. MODULUS-1 and wraps; reset is
// asynchronous, active low. MODULUS comes from the template
// (block.counter_modulus) through block/netlist.tcl.
module nrerl_counter #(parameter MODULUS = 6) (
  input clk,
  input rst_n,
  output reg [$clog2(MODULUS)-1:0] count
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 0;
    else if (count == MODULUS - 1) count <= 0;
    else count <= count + 1'b1;
endmodule
