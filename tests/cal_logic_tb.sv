// stitia_cal calibration bench
`timescale 1ns / 1ps

module cal_logic_tb #(
    parameter integer LSB_UV        = 1600,   // DAC step at the TIA output
    parameter integer CMP_OFFSET_UV = 0,      // comparator trip point
    parameter integer CMP_NOISE_UV  = 0,      // comparator input noise, rms
    parameter integer SPAN_UV       = 70000,  // TIA offsets swept over +-SPAN_UV
    parameter integer SEED          = 1
);

  localparam realtime HALF      = 500;
  localparam realtime CMP_DELAY = 3;
  localparam realtime SETTLE    = 2;

  logic       clk = 1'bx;
  logic       clk_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       wide = 1'bx;
  logic [5:0] d;
  logic       cmp_en, done;

  integer narrow_offset_uv = 0;
  integer wide_offset_uv = 0;
  logic   cmp_off = 1'bx;
  integer noise_seed = SEED;
  integer offset_seed = SEED + 1000;

  integer checks = 0;
  integer failures = 0;
  integer cases = 0;
  string  tag = "power-up";
  string  case_name = "power-up";

  stitia_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .wide(wide), .d(d), .cmp_en(cmp_en),
                  .done(done));

  // Clock
  always begin
    wait (clk_on);
    #HALF;
    if (clk_on) clk = ~clk;
  end

  // Behavioural TIA and comparator
  // The TIA's switches follow the wide pin at once, so its offset is the one of the pin's mode.
  function automatic integer pin_offset_uv();
    return wide === 1'b1 ? wide_offset_uv : narrow_offset_uv;
  endfunction

  function automatic integer tia_out_uv(input logic [5:0] code);
    return pin_offset_uv() + (integer'(code) - 32) * LSB_UV;
  endfunction

  function automatic logic decide(input logic [5:0] code);
    integer noise;
    if ($isunknown(code)) return 1'bx;
    noise = (CMP_NOISE_UV > 0) ? $dist_normal(noise_seed, 0, CMP_NOISE_UV) : 0;
    return tia_out_uv(code) + noise > CMP_OFFSET_UV;
  endfunction

  // The comparator's output is unknown (or floats) whenever it was off at the last rising edge.
  always @(posedge clk)
    if (cmp_en === 1'b1) cmp <= #CMP_DELAY decide(d);
    else cmp <= #CMP_DELAY cmp_off;

  // Reference model
  // The mode in use takes the pin as it was two falling edges earlier, and a change of it
  // restarts the calibration of its own code from 32.
  integer     ref_step = 0;   // 0 armed, 1 to 6 deciding bit 6 - ref_step, 7 done
  logic [5:0] ref_code[2];    // narrow, wide
  logic [1:0] ref_seen = 2'b00;
  logic       ref_mode = 1'b0;

  always @(negedge clk or negedge rst_n)
    if (rst_n !== 1'b1) begin
      ref_step = 0;
      ref_code[0] = 6'd32;
      ref_code[1] = 6'd32;
      ref_seen = 2'b00;
      ref_mode = 1'b0;
    end else begin
      if (ref_seen[1] !== ref_mode) begin
        ref_mode = ref_seen[1];
        ref_code[ref_mode] = 6'd32;
        ref_step = 0;
      end else if (ref_step == 0) begin
        ref_step = 1;
      end else if (ref_step <= 6) begin
        ref_code[ref_mode][6 - ref_step] = !cmp;
        if (ref_step < 6) ref_code[ref_mode][5 - ref_step] = 1'b1;
        ref_step = ref_step + 1;
      end
      ref_seen = {ref_seen[0], wide};
    end

  function automatic logic [5:0] ref_d();
    return ref_code[ref_mode];
  endfunction

  function automatic logic ref_cmp_en();
    return ref_step >= 1 && ref_step <= 6;
  endfunction

  function automatic logic ref_done();
    return ref_step == 7;
  endfunction

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %0t ns [%s] %s", $time, tag, what);
    end
  endtask

  task automatic check_outputs(input string when);
    check(d === ref_d() && cmp_en === ref_cmp_en() && done === ref_done(),
          $sformatf("%s: d=%0d cmp_en=%b done=%b, model d=%0d cmp_en=%b done=%b",
                    when, d, cmp_en, done, ref_d(), ref_cmp_en(), ref_done()));
  endtask

  // Compare with the model after every falling edge and every reset assertion
  logic watch = 1'b0;

  always @(negedge clk)
    if (watch) begin
      #SETTLE;
      check_outputs("after a falling edge");
    end

  always @(negedge rst_n)
    if (watch) begin
      #SETTLE;
      check_outputs("after reset assertion");
    end

  // Flag output changes away from a falling edge or an asserted reset
  realtime last_fall = -1;

  always @(negedge clk) last_fall = $realtime;

  always @(d or cmp_en or done)
    if (watch && rst_n === 1'b1 && $realtime != last_fall)
      check(1'b0, $sformatf("outputs moved with no falling edge: d=%0d cmp_en=%b done=%b", d, cmp_en, done));

  // Reset test: every output bit seen x or z once reset has first been asserted
  logic [7:0] seen_unknown = '0;

  task automatic sample_unknown();
    logic [7:0] outputs;
    outputs = {d, cmp_en, done};
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!seen_unknown[i]) $display("FAIL %0t ns [%s] output bit %0d of {d, cmp_en, done} unknown", $time, tag, i);
        seen_unknown[i] = 1'b1;
      end
  endtask

  always @(d or cmp_en or done) if (watch) sample_unknown();
  always #5 if (watch) sample_unknown();

  // Known answer: the largest code at or below the trip point, 0 if none
  function automatic integer ideal_code(input integer offset_uv);
    integer best;
    best = 0;
    for (int c = 0; c < 64; c++)
      if (offset_uv + (c - 32) * LSB_UV <= CMP_OFFSET_UV) best = c;
    return best;
  endfunction

  // Noise can flip a decision taken within a few sigma of the trip point
  function automatic integer code_bound();
    return (CMP_NOISE_UV > 0) ? 1 + (4 * CMP_NOISE_UV) / LSB_UV : 0;
  endfunction

  task automatic start_case(input string name, input integer offset_uv);
    cases = cases + 1;
    tag = name;
    case_name = name;
    narrow_offset_uv = offset_uv;
    cmp_off = cases % 2 ? 1'bz : 1'bx;
  endtask

  // Assert reset in the middle of a phase and hold it over two falling edges
  task automatic hold_reset();
    @(posedge clk);
    #170;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #SETTLE;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          $sformatf("in reset: d=%0d cmp_en=%b done=%b", d, cmp_en, done));
  endtask

  // Release reset a given time after a rising (high) or falling edge
  task automatic release_reset(input logic high, input realtime after);
    if (high) @(posedge clk);
    else @(negedge clk);
    #after;
    rst_n = 1'b1;
  endtask

  // Count falling edges from the release
  integer edges, en_edges, first_en;

  task automatic restart_count();
    edges = 0;
    en_edges = 0;
    first_en = -1;
  endtask

  task automatic step();
    @(negedge clk);
    #SETTLE;
    edges = edges + 1;
    if (cmp_en === 1'b1) begin
      en_edges = en_edges + 1;
      if (first_en < 0) first_en = edges;
    end
  endtask

  logic [63:0] codes_reached = '0;

  // Run to done, then check the sequence, the code and its hold
  task automatic finish_case();
    integer want, bound, error;
    logic [5:0] final_code;
    while (done !== 1'b1 && edges < 12) step();
    want = ideal_code(pin_offset_uv());
    bound = code_bound();
    error = integer'(d) - want;
    final_code = d;
    if (!$isunknown(d)) codes_reached[d] = 1'b1;
    check(first_en == 1, $sformatf("cmp_en first high after falling edge %0d, expected 1", first_en));
    check(done === 1'b1 && edges == 7, $sformatf("done after %0d falling edges, expected 7", edges));
    check(en_edges == 6, $sformatf("cmp_en high for %0d falling edges, expected 6", en_edges));
    check(cmp_en === 1'b0, "cmp_en still high with done");
    check(!$isunknown(d) && error <= bound && error >= -bound,
          $sformatf("offset %0d uV: final code %0d, ideal %0d +- %0d", pin_offset_uv(), d, want,
                    bound));
    repeat (3) step();
    check(d === final_code && done === 1'b1 && cmp_en === 1'b0, "code and done did not hold");
  endtask

  // One whole calibration
  task automatic calibrate(input string name, input integer offset_uv, input logic high,
                           input realtime after);
    start_case(name, offset_uv);
    hold_reset();
    release_reset(high, after);
    restart_count();
    finish_case();
  endtask

  // Reset again after a given number of falling edges, for a pulse of a given width
  task automatic interrupt(input integer offset_uv, input integer edges_before, input realtime width);
    start_case($sformatf("reset after edge %0d, %0.0f ns", edges_before, width), offset_uv);
    hold_reset();
    release_reset(1'b0, 300);
    repeat (edges_before) @(negedge clk);
    #(edges_before % 2 ? 120 : 620);
    rst_n = 1'b0;
    #SETTLE;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          $sformatf("reset mid-run: d=%0d cmp_en=%b done=%b", d, cmp_en, done));
    #(width - SETTLE);
    rst_n = 1'b1;
    restart_count();
    finish_case();
  endtask

  // Stop the clock high or low after a given number of falling edges, then restart it
  task automatic stop_clock(input integer offset_uv, input integer edges_before, input logic level);
    logic [7:0] held;
    start_case($sformatf("clock stopped %s after edge %0d", level ? "high" : "low", edges_before),
               offset_uv);
    hold_reset();
    release_reset(1'b0, 300);
    restart_count();
    repeat (edges_before) step();
    if (level) @(posedge clk);
    #100;
    clk_on = 1'b0;
    held = {d, cmp_en, done};
    #20000;
    check(clk === level, "the clock did not stop at the level asked for");
    check({d, cmp_en, done} === held, "outputs moved while the clock was stopped");
    clk_on = 1'b1;
    finish_case();
  endtask

  // Release reset with the clock stopped, then start it
  task automatic release_stopped(input integer offset_uv, input logic level);
    start_case($sformatf("released with the clock stopped %s", level ? "high" : "low"), offset_uv);
    hold_reset();
    if (level) @(posedge clk);
    else @(negedge clk);
    #100;
    clk_on = 1'b0;
    #3000;
    rst_n = 1'b1;
    #3000;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0, "outputs moved at release with no clock");
    clk_on = 1'b1;
    restart_count();
    finish_case();
  endtask

  // Change the mode pin mid-phase once the calibration has seen a given number of falling edges
  // The new mode must restart its calibration at the third falling edge, with d back at 32.
  task automatic change_mode(input logic to_wide, input integer edges_into);
    integer waited;
    while (edges < edges_into) step();
    #(edges % 2 ? 118 : 618);
    wide = to_wide;
    tag = $sformatf("%s, to %s after edge %0d", case_name, to_wide ? "wide" : "narrow", edges_into);
    waited = 0;
    do begin
      @(negedge clk);
      #SETTLE;
      waited = waited + 1;
    end while (!(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0) && waited < 6);
    check(waited == 3,
          $sformatf("calibration restarted at falling edge %0d after the pin, expected 3", waited));
    restart_count();
  endtask

  // Calibrate narrow, then change to wide and back, each after a given number of edges
  // Interrupted calibrations come from changes within the first four edges.
  task automatic mode_changes(input integer narrow_uv, input integer wide_uv,
                              input integer edges_into);
    start_case($sformatf("narrow %0d uV, wide %0d uV", narrow_uv, wide_uv), narrow_uv);
    wide_offset_uv = wide_uv;
    wide = 1'b0;
    hold_reset();
    release_reset(1'b0, 300);
    restart_count();
    finish_case();
    change_mode(1'b1, 10 + edges_into);
    change_mode(1'b0, edges_into);
    finish_case();
    change_mode(1'b1, edges_into);
    finish_case();
    change_mode(1'b0, 10 + edges_into);
    finish_case();
  endtask

  // Change the pin to wide for one clock period after a narrow calibration
  // The mode in use changes twice, so the calibration restarts in wide and then again in narrow.
  task automatic mode_pulse(input integer narrow_uv, input integer wide_uv);
    start_case($sformatf("wide for one period, narrow %0d uV, wide %0d uV", narrow_uv, wide_uv),
               narrow_uv);
    wide_offset_uv = wide_uv;
    wide = 1'b0;
    hold_reset();
    release_reset(1'b0, 300);
    restart_count();
    finish_case();
    #118;
    wide = 1'b1;
    #1000;
    wide = 1'b0;
    repeat (2) @(negedge clk);
    #SETTLE;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          "no wide restart at the third falling edge");
    @(negedge clk);
    #SETTLE;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          "no narrow restart at the fourth falling edge");
    restart_count();
    finish_case();
  endtask

  // Release reset with the pin already wide
  // The synchroniser clears in reset, so narrow starts and wide restarts at the third edge.
  task automatic release_wide(input integer narrow_uv, input integer wide_uv);
    start_case($sformatf("released in wide, narrow %0d uV, wide %0d uV", narrow_uv, wide_uv),
               narrow_uv);
    wide_offset_uv = wide_uv;
    wide = 1'b1;
    hold_reset();
    release_reset(1'b1, 250);
    restart_count();
    repeat (3) step();
    check(first_en == 1 && d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          $sformatf("no wide restart at the third falling edge: d=%0d cmp_en=%b done=%b",
                    d, cmp_en, done));
    restart_count();
    finish_case();
    wide = 1'b0;
  endtask

  // Reset test: power-up with every input unknown, reset with no clock, cmp unknown in reset
  task automatic power_up();
    tag = "power-up";
    #10;
    rst_n = 1'b0;
    #1;
    watch = 1'b1;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          $sformatf("reset with no clock: d=%0h cmp_en=%b done=%b", d, cmp_en, done));
    #2000;
    clk = 1'b0;
    clk_on = 1'b1;
    repeat (3) @(negedge clk);
    #SETTLE;
    check(d === 6'd32 && cmp_en === 1'b0 && done === 1'b0,
          $sformatf("clocked reset, cmp unknown: d=%0h cmp_en=%b done=%b", d, cmp_en, done));
    wide = 1'b0;
  endtask

  integer offsets[$];
  integer where;
  integer draw;
  integer tie_codes[7] = '{0, 1, 31, 32, 33, 62, 63};

  initial begin
    $display("cal_logic_tb: LSB %0d uV, comparator offset %0d uV, noise %0d uV rms, seed %0d",
             LSB_UV, CMP_OFFSET_UV, CMP_NOISE_UV, SEED);
    power_up();

    // Sweep across and beyond the DAC's range, six release points
    for (int offset = -SPAN_UV; offset <= SPAN_UV; offset += 1000) offsets.push_back(offset);
    foreach (offsets[i]) begin
      where = i % 6;
      calibrate($sformatf("sweep %0d uV", offsets[i]), offsets[i], where < 3,
                where % 3 == 0 ? 1 : where % 3 == 1 ? 250 : 498);
    end
    $display("sweep: %0d cases, %0d failures so far", cases, failures);

    // Offsets exactly on a code's trip point and one uV either side
    foreach (tie_codes[i])
      for (int nudge = -1; nudge <= 1; nudge++)
        calibrate($sformatf("tie at code %0d %0d uV", tie_codes[i], nudge),
                  CMP_OFFSET_UV - (tie_codes[i] - 32) * LSB_UV + nudge, nudge >= 0, 250);
    $display("ties: %0d cases, %0d failures so far", cases, failures);

    // Random offsets
    repeat (60) begin
      draw = $dist_uniform(offset_seed, -SPAN_UV, SPAN_UV);
      calibrate($sformatf("random %0d uV", draw), draw, draw[0], 10 + (draw & 255));
    end
    $display("random: %0d cases, %0d failures so far", cases, failures);

    // Reset in the middle of a calibration and after it
    for (int k = 0; k <= 8; k++) begin
      interrupt(-23000 + 5000 * k, k, 30);
      interrupt(17000 - 5000 * k, k, 1500);
    end
    $display("mid-run resets: %0d cases, %0d failures so far", cases, failures);

    // Clock stopping and restarting
    for (int k = 0; k <= 7; k++) begin
      stop_clock(-31000 + 7000 * k, k, 1'b1);
      stop_clock(29000 - 7000 * k, k, 1'b0);
    end
    release_stopped(-12000, 1'b1);
    release_stopped(8000, 1'b0);
    $display("clock stops: %0d cases, %0d failures so far", cases, failures);

    // Mode changes during and after a calibration, both ways
    for (int k = 0; k <= 8; k++) mode_changes(-20000 + 1000 * k, 13000 + 1000 * k, k);
    mode_pulse(-20000, 13000);
    mode_pulse(25000, -30000);
    release_wide(-20000, 13000);
    release_wide(25000, -30000);
    $display("mode changes: %0d cases, %0d failures so far", cases, failures);

    // Check that the cases reached both ends of the DAC
    $display("codes reached: %0d of 64", $countones(codes_reached));
    check(codes_reached[0] && codes_reached[63], "codes 0 and 63 not both reached");

    watch = 1'b0;
    $display("summary: %0d cases, %0d checks, %0d failures, %0d unknown outputs",
             cases, checks, failures, $countones(seen_unknown));
    $finish(0);
  end

  initial begin
    #50ms;
    $display("cal_logic_tb: watchdog expired at %0t ns [%s]", $time, tag);
    $fatal(1);
  end

endmodule
