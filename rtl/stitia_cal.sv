// stitia_cal: power-up successive-approximation offset calibration of the stitia TIA.
//
// The comparator (offset_comp) evaluates on clk's rising edge and holds its decision through
// the high phase; this logic takes cmp on clk's FALLING edge and sets the next trial bit, so the
// offset DAC and the TIA settle for the 500 ns low phase (7.8 Rf Cf at 1 MHz) before the next
// evaluation.
//
// Sequence after rst_n rises (rst_n is asynchronous and may rise in either clock phase):
//   falling edge 1      cmp_en rises; cmp is ignored (the comparator was off at the rising edge
//                       before it, so its output is stale or unknown)
//   falling edges 2..7  decisions on bits 5..0: cmp = 1 means V(outp)-V(outn) is above zero,
//                       so the trial bit is cleared (a higher code raises V(outp)-V(outn)),
//                       else kept; then the next lower bit is set as the new trial
//   after bit 0         the code holds, cmp_en falls, done rises
// Reset (rst_n low): d = 32 (mid scale, bit 5 as the first trial), cmp_en = 0, done = 0.
//
// Only the cmp_en flop changes at the first falling edge after reset release (every other
// flop's next state equals its reset state while cmp_en is low). A release inside that edge's
// recovery window therefore either arms the SAR at that edge or at the next one, never half.
`timescale 1ns / 1ps

module stitia_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] d,
    output logic       cmp_en,
    output logic       done
);

  logic [5:0] code;   // DAC code, the trial bit included
  logic [5:0] trial;  // one-hot: the bit under test
  logic       en;     // comparator enabled, SAR running
  logic       fin;    // calibration finished

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 6'b100000;
      trial <= 6'b100000;
      en    <= 1'b0;
      fin   <= 1'b0;
    end else if (!en) begin
      // first falling edge after reset: arm the comparator, ignore cmp; once done: hold
      if (!fin) en <= 1'b1;
    end else begin
      // decision on the current trial bit, then the next lower bit becomes the trial
      code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        en  <= 1'b0;
        fin <= 1'b1;
      end
    end
  end

  assign d      = code;
  assign cmp_en = en;
  assign done   = fin;

endmodule
