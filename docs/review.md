# Review table

One line per finding of the plan's design review (R1-R11, the review held before any circuit):
the test or run that covers it in this project, and its state now. "not yet" names the step that
brings it. Figures name the run that made them (see README, Results).

| finding | covered by | state now |
|---|---|---|
| R1 loop shape, zeros near the crossing | `benches/stb.sp`: lg_10meg_db, pm_deg, ugf_mhz, crossings, gain_reduction_margin_db; loop shape and phase budget in its header | met at every corner and temperature: lg_10meg_db >= 13.3 dB, pm_deg >= 61.7 deg, one crossing, gain_reduction_margin_db negative everywhere (the phase passes -180 deg only above the crossing); loop shape (a) with its budget in the deck's header; `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic. The plan's 40 dB at 1 MHz is missed at 85 C (34.0-37.9 dB; notes/failures.md) |
| R2 OTA operating point | `benches/op.sp`: table of every stage (currents, o1 and o2 common mode, saturation margins), comparator held in reset; run by .ci/run at tt, slow, fast | printed at tt, slow and fast: every stage defined (s1 2 x 274-304 uA, s2 2 x 91-107 uA, o1 CM 0.66-0.78 V, o2 CM 0.76-1.41 V, smallest saturation margin 74 mV, DDA at fast); `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic |
| R3 model without the ff transconductor | the `model` bench's per-stage closure | not yet: model step |
| R4 feedforward sign | `benches/ota_ac.sp`: main path alone and ff path alone, phase difference at the crossing; run by .ci/run at tt, slow, fast | the two paths lie 25.1 (tt), 38.8 (slow) and 18.3 (fast) deg apart at the crossing: within 90 deg; `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic |
| R5 comparator power-down unbiasing the OTA | `benches/cal.sp`: power_mw with the comparator off after done, offset_after_mv and zt_kohm measured after that | power_mw 3.60 at tt with the comparator off after done; offset_after_mv <= 3.17 mV and zt_kohm 3.35-4.61 kOhm measured after it, every corner; `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic |
| R6 corners missed the worst cases | rows loop_gain_10meg, phase_margin, noise, transimpedance, cm_phase_margin at -40, 27, 85 C at each corner (`at` in the locked limits) | run: the loop, noise, transimpedance and CM rows at -40, 27 and 85 C at tt, slow and fast; worst points are slow 85 C (loop gain, noise), fast 85 C (phase margin), fast -40 C (transimpedance low); `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic |
| R7 start-up oscillation hidden by means | `benches/cal.sp`: ibias ramps with vdd; offsets are the largest \|Vod\| over a 2 us window; stb prints gain_reduction_margin_db | run: ibias ramps with vdd in every cal run, offsets are maxima of |Vod| over 2 us; every cal run settled (no oscillation seen). stb at ibias 3 and 5 uA was run while designing (doc/ota.md: differential loop stable, CM loop loses its gain at 3 uA); the recorded make targets for it and for the 10x blocker burst are not yet built (signoff/pending: stb_low_bias, blocker_recovery) |
| R8 transimpedance window | rows transimpedance_typ and transimpedance | met: 3.981 kOhm at tt (3.8-4.2), 3.349-4.614 kOhm over every corner and temperature (3.2-4.9); `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic |
| R9 signed fits | tests of the fitting code on a synthetic stage with opposite-sign coefficients | not yet: model step |
| R10 IM3 measurement floor | `benches/im3.sp` at reltol 1e-6, vntol 1e-9, 0.2 ns step, coherent tones, im3_slope from a 3x run; `tests/im3_test.tcl` (known two-tone within 0.2 dB, both tone orders, missing and garbled input); `tests/im3_floor_test.tcl` (the deck around a linear stand-in) | met: im3 -113.2 (tt), -113.3 (slow), -96.0 (fast) dBc, im3_slope 1.96, 1.92, 2.02; the deck's floor around a linear stand-in reads -150.8 dBc, 37 dB below the deepest figure; tests pass in the same run |
| R11 CM loop phase margin | `benches/stb.sp`: cm_pm_deg (row cm_phase_margin) | met: cm_pm_deg >= 89.3 deg at every corner and temperature; the cmc pole (about 100 MHz) sits 2 to 5x above the CM crossing (21-55 MHz), not 5x everywhere as the plan asked (doc/ota.md); `.ci/run` on a clean clone of commit a5f68cb (signoff run signoff/stitia.toml and the op and ota_ac runs), schematic |
