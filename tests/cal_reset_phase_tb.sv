// cal_reset_phase_tb: self-checking Icarus bench of stitia_cal around a behavioural comparator.
//
// The TIA is a line: V(outp)-V(outn) = vos + (code - 32) x 1.6 mV (a higher code raises it, the
// offset DAC's convention). The comparator evaluates on clk's rising edge when cmp_en is high,
// cmp = 1 when that voltage is above zero, 1 ns later; its output is unknown (1'bx) until cmp_en
// has been high through a rising edge, and holds its last decision afterwards.
// Known answer: the SAR ends on the largest code whose output is <= 0 (0 if none), found here by
// a plain search over the 64 codes.
// Cases: reset released while clk is high and while it is low, each with a negative and a
// positive offset, plus both rails (outside the DAC's span). Each checks: no output unknown from
// reset release on; cmp_en rises at the first falling edge after release; done after exactly
// seven falling edges; cmp_en low with done; the final code.
// Prints one line a check and "N passed, N failed" last. Run it with vvp -N, so that the $stop
// that follows a failure exits with 1.
`timescale 1ns / 1ps

module cal_reset_phase_tb;
  logic       clk = 1'b0;
  logic       rst_n;             // unknown at power-up, driven low at time 0
  logic       cmp = 1'bx;
  logic       wide = 1'b0;
  logic [5:0] d;
  logic       cmp_en, done;
  integer     vos_uv = 0;        // the TIA's offset before calibration, uV
  integer     passed = 0, failed = 0;
  integer     unknown = 0;       // outputs seen unknown after reset release
  logic       watch = 1'b0;      // reset released: outputs must be known
  logic       armed = 1'b0;      // cmp_en has been high through a rising edge

  stitia_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .wide(wide), .d(d), .cmp_en(cmp_en),
                  .done(done));

  always #500 clk = ~clk;        // 1 MHz

  function automatic integer vout_uv(input integer code);
    return vos_uv + (code - 32) * 1600;
  endfunction

  // behavioural comparator
  always @(posedge clk) begin
    if (cmp_en) armed = 1'b1;
    if (cmp_en && armed) cmp <= #1 (vout_uv(d) > 0);
  end

  // outputs must never be unknown once reset is released
  always @(d or cmp_en or done or posedge clk or negedge clk)
    if (watch && ($isunknown(d) || $isunknown(cmp_en) || $isunknown(done))) unknown = unknown + 1;

  task automatic check(input string what, input logic ok);
    if (ok) passed = passed + 1; else failed = failed + 1;
    $display("%s %s", ok ? "PASS" : "FAIL", what);
  endtask

  function automatic integer expected_code(input integer vos);
    integer c, best;
    best = 0;
    for (c = 0; c < 64; c = c + 1) if (vos + (c - 32) * 1600 <= 0) best = c;
    return best;
  endfunction

  // one calibration: reset, release in the given clock phase, run to done
  task automatic run_case(input integer vos, input logic release_high);
    integer falls, first_en, want;
    string tag;
    vos_uv = vos;
    want = expected_code(vos);
    tag = $sformatf("vos=%0d uV release=%s", vos, release_high ? "clk-high" : "clk-low");
    // reset in the middle of a phase, comparator output unknown again
    @(posedge clk); #100;
    rst_n = 1'b0; watch = 1'b0; armed = 1'b0; cmp = 1'bx; unknown = 0;
    #1;
    check({tag, ": reset gives d = 32, cmp_en = 0, done = 0"},
          d === 6'd32 && cmp_en === 1'b0 && done === 1'b0);
    // release in the chosen phase, 230 ns after its edge
    if (release_high) @(posedge clk); else @(negedge clk);
    #230; rst_n = 1'b1; watch = 1'b1;
    falls = 0; first_en = -1;
    while (!done && falls < 20) begin
      @(negedge clk); #2; falls = falls + 1;
      if (cmp_en === 1'b1 && first_en < 0) first_en = falls;
    end
    check({tag, ": cmp_en rises at the first falling edge after release"}, first_en == 1);
    check({tag, ": done after seven falling edges"}, done === 1'b1 && falls == 7);
    check({tag, ": cmp_en low once done"}, cmp_en === 1'b0);
    check({tag, $sformatf(": final code %0d, expected %0d", d, want)}, d === want[5:0]);
    // the code holds while the clock runs on
    repeat (3) @(negedge clk);
    #2;
    check({tag, ": code and done hold"}, d === want[5:0] && done === 1'b1 && cmp_en === 1'b0);
    check({tag, $sformatf(": no unknown output after release (%0d seen)", unknown)}, unknown == 0);
  endtask

  initial begin
    rst_n = 1'b0;
    #1;
    check("outputs known in reset at time 0", !$isunknown(d) && !$isunknown(cmp_en) && !$isunknown(done));
    run_case(-20000, 1'b1);   // expected 44
    run_case(-20000, 1'b0);
    run_case( 13000, 1'b0);   // expected 23
    run_case( 13000, 1'b1);
    run_case(-60000, 1'b1);   // beyond the span: 63
    run_case( 60000, 1'b0);   // beyond the span: 0
    // the known answers themselves, so a broken search cannot pass unnoticed
    check("known answer: -20 mV -> 44", expected_code(-20000) == 44);
    check("known answer: +13 mV -> 23", expected_code(13000) == 23);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);    // run under vvp -N: $stop exits with 1
    $finish(0);
  end

  initial begin
    #200000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end
endmodule
