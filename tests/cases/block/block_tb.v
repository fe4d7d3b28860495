`timescale 1ns / 1ps
// Testbench of the routed test block (its 6_final.v with the kit's and our
// Verilog models): the phases on phi (phase j high from j * STEP_NS +
// RISE50_NS to j * STEP_NS + FALL50_NS, its 50 % points, every PERIOD_NS);
// the chain's input token as an nRERL driver on phase 0 gives it (a follows
// phase 0 in the cycles whose bit is 1, ab in the others; the bit of cycle c
// is BITS[c % NBITS]); the counter (mod MODULUS) on clk (CLK_NS), reset
// for one clock.
// Dumps block.vcd over CYCLES phase cycles after WARMUP. Every value comes
// from block/Makefile (-P), from the template.
module block_tb;
  parameter PHASES = 6;
  parameter real PERIOD_NS = 300.0;
  parameter real STEP_NS = 50.0;
  parameter real RISE50_NS = 25.0;
  parameter real FALL50_NS = 125.0;
  parameter real CLK_NS = 10.0;
  parameter MODULUS = 6;
  parameter NBITS = 8;
  parameter [NBITS-1:0] BITS = 0;
  parameter WARMUP = 2;
  parameter CYCLES = 8;

  reg [PHASES-1:0] phi = 0;
  reg b = 1'b0;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  wire a = b & phi[0];
  wire ab = !b & phi[0];
  wire y, yb;
  wire [$clog2(MODULUS)-1:0] count;

  nrerl_block dut (.phi(phi), .a(a), .ab(ab), .y(y), .yb(yb), .clk(clk), .rst_n(rst_n), .count(count));

  genvar j;
  generate
    for (j = 0; j < PHASES; j = j + 1) begin : phase
      initial begin
        #(j * STEP_NS + RISE50_NS);
        forever begin
          phi[j] = 1'b1;
          #(FALL50_NS - RISE50_NS) phi[j] = 1'b0;
          #(PERIOD_NS - (FALL50_NS - RISE50_NS));
        end
      end
    end
  endgenerate

  always #(CLK_NS / 2) clk = !clk;
  initial #(CLK_NS) rst_n = 1'b1;

  integer c = 0;
  initial forever begin
    b = BITS[c % NBITS];
    c = c + 1;
    #(PERIOD_NS);
  end

  initial begin
    #(WARMUP * PERIOD_NS);
    $dumpfile("block.vcd");
    $dumpvars(0, dut);
    #(CYCLES * PERIOD_NS) $finish;
  end
endmodule
