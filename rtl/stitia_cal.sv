// stitia_cal offset calibration
`timescale 1ns / 1ps

module stitia_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       wide,
    output logic [5:0] d,
    output logic       cmp_en,
    output logic       done
);

  logic [1:0] wide_sync;
  logic       mode;
  logic [5:0] code_narrow;
  logic [5:0] code_wide;
  logic [5:0] code;
  logic [5:0] next_code;
  logic [5:0] trial;
  logic       running;
  logic       finished;

  // Synchronise the mode pin
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) wide_sync <= 2'b00;
    else wide_sync <= {wide_sync[0], wide};
  end

  // Select the code of the mode in use
  assign code = mode ? code_wide : code_narrow;

  // Clear the trial bit when the output is above zero, then try the next bit
  assign next_code = (cmp ? (code & ~trial) : code) | (trial >> 1);

  // Step the SAR on the falling edge
  // The comparator decides on the rising edge, so the DAC and the TIA settle through the whole
  // low phase before the next decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= 1'b0;
      code_narrow <= 6'b100000;
      code_wide   <= 6'b100000;
      trial       <= 6'b100000;
      running     <= 1'b0;
      finished    <= 1'b0;
    end else if (wide_sync[1] != mode) begin
      // Restart from code 32 in the new mode, as after reset. The other mode keeps its code.
      mode     <= wide_sync[1];
      trial    <= 6'b100000;
      running  <= 1'b0;
      finished <= 1'b0;
      if (wide_sync[1]) code_wide <= 6'b100000;
      else code_narrow <= 6'b100000;
    end else if (!running) begin
      // Arm the comparator and ignore cmp, which is stale because the comparator was off at the
      // last rising edge. Only this flop and the synchroniser's first move at the first edge after
      // reset, so a release inside their recovery window starts the SAR at that edge or the next,
      // never half-way. A mode change reaches mode no earlier than the third edge.
      if (!finished) running <= 1'b1;
    end else begin
      if (mode) code_wide <= next_code;
      else code_narrow <= next_code;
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
