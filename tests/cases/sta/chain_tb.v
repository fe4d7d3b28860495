`timescale 1ns / 1ps
// Testbench of a chain netlist nrerl_chain (p, a0, ab0): the phases on bus p
// (phase j high from j * STEP_NS + RISE50_NS to j * STEP_NS + FALL50_NS, its
// 50 % points, every PERIOD_NS) and the input token of stage 0 as the
// characterization bench drives it: a0 follows phase 0 in the cycles whose
// bit is 1, ab0 in the others (bit of cycle c = BITS[c % NBITS]). Dumps
// chain.vcd over CYCLES cycles after WARMUP. Every value comes from
// tests/test_sta.py (-P).
module chain_tb;
  parameter PHASES = 6;
  parameter real PERIOD_NS = 600.0;
  parameter real STEP_NS = 100.0;
  parameter real RISE50_NS = 50.0;
  parameter real FALL50_NS = 250.0;
  parameter NBITS = 8;
  parameter [NBITS-1:0] BITS = 0;
  parameter WARMUP = 2;
  parameter CYCLES = 8;

  reg [PHASES-1:0] p = 0;
  reg b = 1'b0;
  wire a0 = b & p[0];
  wire ab0 = !b & p[0];

  nrerl_chain dut (.p(p), .a0(a0), .ab0(ab0));

  genvar j;
  generate
    for (j = 0; j < PHASES; j = j + 1) begin : phase
      initial begin
        #(j * STEP_NS + RISE50_NS);
        forever begin
          p[j] = 1'b1;
          #(FALL50_NS - RISE50_NS) p[j] = 1'b0;
          #(PERIOD_NS - (FALL50_NS - RISE50_NS));
        end
      end
    end
  endgenerate

  integer c = 0;
  initial forever begin
    b = BITS[c % NBITS];
    c = c + 1;
    #(PERIOD_NS);
  end

  initial begin
    #(WARMUP * PERIOD_NS);
    $dumpfile("chain.vcd");
    $dumpvars(0, dut);
    #(CYCLES * PERIOD_NS) $finish;
  end
endmodule
