Design review
=============

The plan was reviewed four times by readers who had no part in it: before any circuit (R1-R11),
a second time on the plan and the specification (cases 1 and 2), after the first landing, on the
drawn core, the model and the flow (R12-R20), on the plan for every block drawn and for the
wide mode, a third-order current filter ahead of the TIA (R21-R25), and on the plan for the wide
corners and for rgc and mode_sw drawn into one two-mode TIA (R26-R30). Rows L1 and L2 are
faults found later in the landed design. Each line below gives the failing case that was shown,
its severity, the fix or the reason for none, and the test or run that covers it with its state
now. Figures come from the run named under the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - Zeros placed at the 50-70 MHz crossing give 26-47 deg at tt: the 3.7 MHz output pole was not counted
     - high
     - s1's Rc-Cc zero at 5-40 MHz, s2 wide, the output node as the main pole, loop shape (a) with its phase budget in benches/stb.sp
     - stb, rows loop_gain_10meg, phase_margin at every corner and temperature: met with every block extracted (loop gain 11.7 dB or more, margin 60.8 deg or more, one crossing, gain margin 7.9 dB or more); phase_margin also in signoff/layout.toml
   * - R2
     - OTA with no defined operating point: s1's tail and loads both fixed by mirrors
     - high
     - s1 and s2 loads diode-connected for CM through Rb1 and Rb2; s2 mirrors s1's loads, s3 mirrors s2's
     - benches/op.sp at tt, slow and fast in .ci/run (schematic, it reads device currents): every stage defined (smallest saturation margin 64 mV, the DDA at fast)
   * - R3
     - Model without the feedforward transconductor doubles the main device's swing
     - high
     - the feedforward devices M15 and M16 are elements of the model's s3, fitted on the s3 stage bench with o1p and o1n driven apart from o2p and o2n
     - the model bench: s3 closed in place within 0.07 dB and 0.54 deg at every corner (row model_agreement, 0.53 dB or less)
   * - R4
     - Feedforward device on its own side's o1: a right-half-plane zero near the crossing
     - high
     - ff device takes the other side's o1 (drawn so in layout/ota.tcl, checked by LVS)
     - benches/ota_ac.sp at tt, slow and fast (schematic stage cells): the paths lie within 90 deg at the crossing (17.5 to 38.6 deg apart)
   * - R5
     - Powering the comparator down unbiases the OTA through a shared nb
     - high
     - the comparator's own bias leg ncmp, switched inside offset_comp
     - cal: power, offset and transimpedance measured after done (power 3.61 mW at tt with the comparator off; offset after calibration 2.81 mV or less)
   * - R6
     - Corners missed slow-hot and fast-cold, where Rf and the margins are worst
     - medium
     - rows at -40, 27 and 85 C at each corner (``at`` in the locked limits)
     - rows loop_gain_10meg, phase_margin, im3, noise, transimpedance, cm_phase_margin at 9 points each (met at every point, 12 a row)
   * - R7
     - A start-up or blocker-recovery oscillation would average away in means
     - high
     - offsets as the largest \|Vod\| over 2 us; ibias ramps with vdd; stb prints the gain margin (as gain_reduction_margin_db)
     - rows offset_after_cal and transimpedance; ``make stb-low-bias`` (doc/stb_low_bias.md) and ``make blocker-recovery`` (doc/blocker_recovery.md) (the differential loop keeps one crossing at 3 and 5 uA, the rows are missed there as recorded; recovery in 314 to 539 ns with no ringing)
   * - R8
     - Transimpedance window 3.3-4.7 kOhm was the kit's own spread
     - medium
     - window 3.2-4.9 kOhm, design centred on 4.00 kOhm through the source
     - rows transimpedance_typ and transimpedance (3.981 kOhm at tt, 3.349 to 4.615 kOhm over every point)
   * - R9
     - Appendix A's magnitude fit loses the coefficients' signs (9.5 dB off at a ratio of 0.5)
     - high
     - signed fits: each device's current fitted as a polynomial in gate and drain voltage on .dc stage sweeps, terms kept with their signs
     - tests/model_fit_test.tcl (a synthetic device with gm3 and gds3 of opposite signs recovered; a factor of 2 or a sign slip caught; a missing or garbled sweep fails) and the in-place closure of every stage
   * - R10
     - IM3 near -90 dBc against a -100 dB simulation floor
     - high
     - reltol 1e-6, vntol 1e-9, coherent tones, a 3x run for the slope; the maximum step is 0.1 ns, because 0.2 ns left the floor only 26 dB below the deepest figure
     - tests/im3_floor_test.tcl (the im3 deck around a linear stand-in) and tests/im3_test.tcl; im3_slope printed at tt (floor -151.1 dBc at the shortened window and 0.2 ns step, 37 dB below the deepest figure, -113.70 dBc); tests/model_floor_test.tcl (the model deck around its own linear stand-in)
   * - R11
     - CM loop at 5-15 deg with a 30 dB DDA and a cmc pole at 10-30 MHz
     - high
     - low-gain, resistively loaded DDA with its cmc pole near 100 MHz
     - row cm_phase_margin at every corner and temperature, and in signoff/layout.toml (78.6 deg or more; the cmc pole is 1.4 to 3.7 times the CM crossing, not 5)
   * - case 1
     - Extracted rows miss the wiring between the OTA's stages if each stage is extracted alone
     - medium
     - the whole ``ota`` cell is the drawn leaf; its extraction holds o1, o2 and the crossed feedforward nets (below)
     - every binding row simulates the extraction of every drawn block through signoff (met at every point, 12 a row)
   * - case 2
     - The first SAR decision could use a comparison made before the comparator was on
     - high
     - rtl/stitia_cal.sv holds code 32, raises cmp_en at the first falling edge and takes bit 5 on the second
     - tests/cal_reset_phase_tb.sv: reset released in each clock phase, final code checked, no unknown output; the logic bench (tests/cal_logic_tb.sv, rows logic_bench and logic_reset) releases and asserts reset in both phases and during a calibration (no failure, no unknown output)
   * - R12
     - A C-only extraction cannot give the model its node capacitances (loop gain 33 dB in place of 16.6 dB)
     - high
     - the model's linear part holds Rc-Cc, Rb1, Rb2, the passives and the stages' device capacitances, plus the extracted wiring
     - the model bench's linear closure against the extracted TIA's loop gain: within 0.13 dB and 0.12 deg at 10 and 19 MHz at every corner
   * - R13
     - The model had no common-mode path, which moves IM3 by up to 6 dB
     - high
     - both sides modelled with their CM nodes (cs, x, y, cmc) and cmfb_dda device by device
     - the model bench's CM closure: the CM loop gain at 9 and 20 MHz within 0.60 dB of the extracted TIA at every corner
   * - R14
     - At tt the transistor IM3 is a residue of stage terms that nearly cancel
     - high
     - each stage closed in place, within 0.3 dB and 3 deg, with its contribution printed
     - the model bench: every stage within 0.07 dB and 0.54 deg at every corner, and IM3 within 0.53 dB of the extracted transistors (row model_agreement). The premise did not hold as stated: at tt and slow, s1 and s3 are of about the same size (-114.6 and -113.9 dBc at tt) and add 34 to 56 deg apart, and the second-order terms acting on the 9, 20, 29 and 38 MHz products raise the IM3 by about 10 dB (doc/model.md)
   * - R15
     - An OTA slip planted in a stage schematic never reaches the extracted netlist
     - medium
     - the circuit fault is aimed at cmfb_dda, which stays a schematic; only the layout fault names lvs
     - faults check: tests/faults/cmfb_bypass_on_cmc.patch (row cm_phase_margin), tests/faults/cmfb_pair_a_swapped.patch (row loop_gain_10meg) and tests/faults/dummy_gate_on_input.patch (lvs of signoff/layout.toml), all caught. Once cmfb_dda was drawn, its two slips became one patch each on its schematic and layout/cmfb_dda.tcl, built with ``make netlists layout``
   * - R16
     - Device probes (@m...[id]) break on the extracted, renumbered OTA
     - medium
     - op runs with ``--schematic`` outside ``signoff run``
     - .ci/run: op at tt, slow and fast with ``--schematic`` (smallest saturation margin 64 mV, the DDA at fast)
   * - R17
     - A test counts the im3 deck's includes, which change when the OTA comes from signoff
     - low
     - tests/im3_floor_test.tcl and tests/stb_test.tcl replace the one include of spice/stitia.spice
     - the tests themselves, in ``make test``
   * - R18
     - The R4 path split mixes extracted and schematic views
     - low
     - ota_ac runs with ``--schematic``, so all three copies are stage cells; its figures are schematic and say so
     - .ci/run: ota_ac at tt, slow and fast with ``--schematic`` (17.5 to 38.6 deg apart)
   * - R19
     - The flow timed fewer corners than its rows claim
     - medium
     - setup and hold at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, CORNERS = slow fast, a hold margin
     - the flow bench (flow/config.mk, flow/sta.tcl), rows flow_setup_slack, flow_hold_slack and flow_violations: OpenSTA on the routed block with its parasitics, one corner at a time, 5% derate (worst setup slack 96.25 ns at ss_n40C_1v60, worst hold slack 0.169 ns at ff_n40C_1v95, no violation)
   * - R20
     - A new locked file fails the lock check until it is copied and included
     - medium
     - signoff/ota.limits.toml copied and included by signoff/ota.toml in the same change
     - the lock check of ``signoff run`` on both configurations (signoff lock passes against ../shared/lock); ota.limits.toml later became layout.limits.toml, copied and included by signoff/layout.toml in the same change
   * - R21
     - A feedback network scaled for the wide mode takes the OTA's output load away: the loop gain rises about 17 dB near 40 MHz and both loops oscillate
     - high
     - in wide mode Cf_w 7.6 pF, Cin_w 33 pF, Rin_w 200 Ohm, and a switched series R-C from each output to vss keeps the output node's load (30 pF and 175 Ohm, after R25); stb_wide writes its own phase budget
     - stb_wide, rows wide_phase_margin and wide_cm_phase_margin at every corner and temperature: met on the schematic rgc and mode_sw with every other block extracted (phase margin 51.5 deg or more, at fast, 85 C; CM margin 90.2 deg or more; gain margin 5.7 dB or more)
   * - R22
     - The rgc's input common mode has no loop: at ss, low passives, -40 C the input error draws 250-300 uA and the virtual grounds fall to 0.34 V
     - high
     - a CMFB on the boosting amplifier's tail holds the input pins at vcm (its loads' midpoint diode sets their level), and the virtual-ground sinks are servoed to the mirrored bias current
     - ac_wide, rows wide_input_cm and wide_virtual_ground_cm at every corner and temperature: met (inputs 0.490-0.496 V, virtual grounds 0.477-0.503 V); the crossings record (doc/crossings.md) runs ac_wide and stb_wide at the crossings
   * - R23
     - A -3 dB window of 8-12.5 MHz is narrower than the kit's spread (7.6 to 14.4 MHz)
     - medium
     - 9-11 MHz at tt and 7-15 MHz at every corner; rejection taken at 3 times the measured -3 dB frequency
     - ac_wide, rows wide_bandwidth_typ, wide_bandwidth and wide_rejection: wide_bandwidth_typ met (10.6 MHz) and wide_rejection met (30.2 dB or more); wide_bandwidth missed at 3 of 12 points (6.7-17.0 MHz), pending
   * - R24
     - Schematic wide-mode cells in ``stitia`` reopen the drawn configuration's rows
     - high
     - the wide mode is built in its own SPICE level, ``stitia_wide``, with its own benches, and joins ``stitia`` when rgc and mode_sw are drawn
     - the layout configuration's rows on the drawn cells, SIGNOFF PASS in every landing: SIGNOFF PASS with stitia_wide in the project; the narrow rows run again with the switches in place in the step that draws rgc and mode_sw (signoff/pending)
   * - R25
     - The rgc's high output impedance puts a pole-zero pair (2 and 10.5 MHz) into the feedback factor: 34 deg at ff, 1.62 V, 85 C
     - high
     - planned: a 460 Ohm shunt from each virtual ground. Built instead: the rgc's 10 kOhm resistive DC sinks hold its drive impedance near 8 kOhm, and the output R-C is 30 pF and 175 Ohm; the shunt added 16 uV of noise for 3 deg at tt and is left out
     - stb_wide and noise_wide, rows wide_phase_margin and wide_noise: wide_phase_margin met (above); wide_noise met since R28 (135.6 uV or less, ``.ci/run`` on 27bc07a); the rgc's resistive sinks became reference-set NMOS sinks (R27), and the margin held (50.5 deg or more)
   * - R26
     - A native replica cannot set the CG's gm (its Vds equals a Vgs of -0.1 to 0.25 V, below Vdsat), and the boosting gain gm_A R moves 0.81x to 1.16x over temperature: 17.0 MHz at fast, -40 C and 6.95 MHz at slow, 85 C
     - high
     - each device type tracked on its own, by a replica at the device's own terminal voltages with an amplifier forcing gm R, or by a PTAT voltage over res_high_po, shown over corners and temperature before the band edge is tuned
     - built: a constant-gm reference whose lvt replica of A's pair (L=4) holds gm R of res_high_po, A's tail and sinks and the CG's input sinks mirrored from it, the CG kept at W=30 where its gm/I follows the replica's (``rgc_track``: gm_A R gm_CG R within 11 % over process at 27 C, 9 % over temperature with R's own rise). ac_wide, row wide_bandwidth: 7.04-16.38 MHz, missed at fast at all three temperatures, pending after three attempts (the pair's Q grows with gm_CG (1 + A) times the fixed 500 Ohm source); the crossings record is not run on this rgc yet
   * - R27
     - The inputs' CMFB pair (about 5.5 mV sigma) sets the CG's bias through the 500 Ohm source, 24 % sigma on 45 uA, and at slow, -40 C the trim NMOS rails, so 6-15 uA a side flows through Rf
     - high
     - a CMFB pair sized for about 1 mV, and the virtual-ground DC removal set from the same reference as the CG current
     - built: CMFB pair W=120 L=2 (240 um2 a device), tail 170 mV over Vdsat at slow, -40 C; virtual-ground sinks from the reference, servo trim 1.2-18 uA over the tt samples. Row wide_bandwidth_mismatch: 9.90-11.08 MHz at tt, missed at fast and at two slow samples (6.86-15.81 MHz), pending; row wide_virtual_ground_cm met (0.495-0.502 V)
   * - R28
     - With gm R tracked, gm_A falls to 0.853x of tt at slow and fast_high_passives, 85 C, and the noise reads about 145 uV; restoring it by current takes the wide power to 5.03 mW
     - medium
     - the boosting pair's gm from width at the same current (4x width, about 1.66x gm), its added 7 pF a side taken out of Cwin
     - built: A's pair W=960 at 115 uA, Cwin 45 pF with its gates counted. Rows wide_noise (135.6 uV or less) and wide_power (4.58 mW at tt): met
   * - R29
     - Start-up was shown on a supply ramp only: a gated self-biased reference held at the rails in narrow mode stays at zero current when ``wide`` rises at a steady supply, and every row still passes
     - high
     - cal_wide powers up in narrow mode and raises ``wide`` at a steady supply before the wide calibration; the reference starts at a steady supply
     - built: cal_wide powers up in narrow mode and raises ``wide`` at 3 us, and the reference has a start-up device that works at a steady supply. Rows wide_transimpedance_typ (3.875 kOhm), wide_transimpedance (3.388-4.575 kOhm), wide_offset_after_cal (7.05 mV or less) and wide_power: met
   * - R30
     - The extracted rgc and mode_sw add about 300 devices to every bench, taking CI to about 40 minutes, and in narrow mode the output R-C's vss plates float behind their off switches, which sends im3_wide to ngspice's transient operating point
     - medium
     - mode_sw drawn as a few wide fingers, the long transients timed on a first drawing, windows no longer than each floor test needs, and every floating plate tied to a defined level in the mode where it is unused
     - built: every unused plate tied (the output R-C's tie fed from vdd, so the on switch carries a few uA), the narrow input switch 360 um (3.8 Ohm), the rgc's virtual-ground sense opened in narrow mode. No transient-fallback note in either configuration; ``make narrow-switches`` (doc/narrow_switches.md, 92e404c): every operating point direct, Zt -0.74 %, noise -0.45 %, phase margin -2.2 deg at tt. The long transients cut to their floor tests' needs (CI's time in the README); rgc and mode_sw are not drawn yet
   * - L1
     - rgc's input CM loop, which no bench broke: -8.6 to 57 deg, a 3 MHz limit cycle at fast and tt, 85 C
     - high
     - midpoint diode shifted through a bounded steering pair
     - stb_rgc_cm, kick_wide; rows wide_input_cm_phase_margin, wide_cm_kick: met, 61.6 deg or more
   * - L2
     - Codes 0 and 63 put the DAC reference's noise on one side: 70.42 uV at fast_high_passives, 85 C
     - high
     - MREF and MPDF W=16 L=8, MPBF W=16.2 L=8
     - noise_ends, row noise_dac_ends, every corner and temperature: met, 57.50 uV at worst

Figures in the table come from ``signoff run --release`` on signoff/stitia.toml and
signoff/layout.toml on a clean clone of commit 6bc97d6, with every block drawn and extracted,
except the R7 records, which name their own runs, and the op and ota_ac runs (R2, R4, R16, R18),
which read the stage cells with ``--schematic``, as ``.ci/run`` runs them, at tt, slow and fast
on the same clone. The figures of R21-R25 come from ``.ci/run`` on a clean clone of commit
24d5264, with rgc and mode_sw as schematics and every other block drawn and extracted. The
figures of R26-R30 come from ``.ci/run`` on a clean clone of commit 27bc07a, except those that
name their own run. The figures of L1 come from ``signoff sim`` runs of stb_rgc_cm and kick_wide on
commit bd8b1ad (before) and from ``.ci/run`` on 6bc4438 (after), and those of L2 from ``signoff sim signoff/stitia.toml
noise_ends`` on commit 1dc4f6f.

The wiring between the stages
-----------------------------

The extracted netlist (``signoff extract signoff/ota.toml ota``, build/extracted/ota.spice)
contains the nets that join the stages, with these total capacitances (every coupling counted):

=========================  ========  ==========================================================
net                        total fF  where
=========================  ========  ==========================================================
o1p, o1n                   205, 205  s1's drains (182 fF in s1 alone), metal3 to s2's gates,
                                     metal4 over s2 to the feedforward gates in s3
o2p, o2n                   22, 22    s2's drains to s3's PMOS gates (the pads meet)
outp, outn                 48, 48    s3's drains and the output pads
xs3_s15, xs3_s16           16, 16    the feedforward devices' sources and their Rd15, Rd16
=========================  ========  ==========================================================

The crossing of the feedforward path (o1n to the device that drives outp) is in the netlist
as drawn: LVS matched it to spice/ota.spice, and the extraction carries its coupling, for
example ``Cw92 o1n outp 3.04 fF``.
