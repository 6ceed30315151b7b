// stitia_cal offset calibration
`timescale 1ns / 1ps

module stitia_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] d,
    output logic       cmp_en,
    output logic       done
);

  logic [5:0] code;
  logic [5:0] trial;
  logic       running;
  logic       finished;

  // Step the SAR on the falling edge
  // The comparator decides on the rising edge, so the DAC and the TIA settle through the whole
  // low phase before the next decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= 6'b100000;
      trial    <= 6'b100000;
      running  <= 1'b0;
      finished <= 1'b0;
    end else if (!running) begin
      // Arm the comparator and ignore cmp, which is stale because the comparator was off at the
      // last rising edge. Only this flop moves at the first edge after reset, so a release inside
      // its recovery window starts the SAR at that edge or the next, never half-way.
      if (!finished) running <= 1'b1;
    end else begin
      // Clear the trial bit when the output is above zero, then try the next bit
      code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        running  <= 1'b0;
        finished <= 1'b1;
      end
    end
  end

  assign d      = code;
  assign cmp_en = running;
  assign done   = finished;

endmodule
