# stitia

stitia is the baseband transimpedance amplifier (TIA) of one I or Q path in the receiver of a
SAW-less FDD cellular IoT transceiver (5 MHz channel, 2.5 MHz baseband), on SKY130 at 1.8 V. A
passive mixer delivers a differential current through a 1 kOhm differential source; stitia turns
it into a voltage, 4 kOhm differential, first order at 2.5 MHz, with input and output common
mode at 0.5 V. Its headline figure is out-of-band linearity: blockers at 10 and 19 MHz must put
no more than -55 dBc of third-order intermodulation into the band at 1 MHz. It reaches that with
a three-stage OTA that has no Miller capacitor: its loop gain stays high up to the blockers, so
the virtual grounds barely move and the OTA absorbs almost no blocker current. The loop is
stabilised by zeros placed in the OTA (s1's Rc-Cc branch) and in the feedback path (Rin in
series with Cin), with a feedforward transconductor in the output stage (after "Analysis and
Design of Highly Linear Base-Band Filters for SAW-Less FDD Receivers", doctoral thesis, Pavia,
2019, chapter 2). A 6-bit current DAC, a comparator and a small SAR logic cancel the output
offset at power-up.

## Block diagram (one side drawn; the other mirrors it)

```
                          Cf 31.6 pF (cap_mim_m3_1)
                    +----------||-----------+
                    +-------/\/\/\/\--------+   Rf 2 kOhm (res_high_po)
 mixer current      |                       |
 (500 Ohm a side) --+-- vgp --> [ ota ] ----+-- outp --> next stage (10 kOhm, 1 pF)
                    |     ^     s1 -> s2 -> s3      +--> [ offset_comp ] --> cmp --+
                 Rin 50 Ohm |   PMOS  NMOS  class A |--> [ cmfb_dda ] --> cmc --> s3 |
                 Cin 130 pF |   pair  CS    + ff gm (from the other side's o1)      |
                    |       |                                                       v
                   vss  [ offset_dac ] <-- d[5:0] <------------------------ [ stitia_cal ]
                        [ bias ] <-- ibias 10 uA: nb, pb, DAC and comparator legs   clk, rst_n
```

| cell | view | what it does |
|---|---|---|
| `ota_s1`, `ota_s2`, `ota_s3` | xschem (xschem/) | the OTA's stages: lvt PMOS input pair with self-biased, degenerated loads and the Rc-Cc zero; NMOS common source mirroring s1's loads; class-A output with the feedforward transconductor |
| `ota` | SPICE (spice/ota.spice), drawn (layout/ota.tcl) | s1 -> s2 -> s3 and the feedforward path; no Miller capacitor |
| `cmfb_dda` | xschem, drawn (layout/cmfb_dda.tcl) | differential-difference amplifier for the output common mode |
| `bias` | xschem, drawn (layout/bias.tcl) | mirrors of the 10 uA bench current |
| `offset_dac` | xschem, drawn (layout/offset_dac.tcl) | 6-bit current steering into the virtual grounds, +-50 mV at the output, with the pdac and ndac diodes of its mirrors |
| `offset_comp` | xschem, drawn (layout/offset_comp.tcl) | preamplifier, StrongARM latch, SR latch; its own bias leg, off after calibration |
| `stitia` | SPICE (spice/stitia.spice) | the whole TIA: the blocks with Rf, Cf, Cin, Rin (kit devices) |
| `stitia_cal` | SystemVerilog (rtl/) | power-up SAR offset calibration; its `wide` input restarts the calibration, and each mode keeps its own code |
| `rgc` | xschem, not drawn yet | wide mode: modified regulated-cascode current filter ahead of the TIA, both sides, with its tracking bias reference, input CM loop, mirrors and servoed virtual-ground sinks |
| `mode_sw` | xschem, not drawn yet | wide mode: input routing and the switches of the extra Cf, Cin and the output R-C, with their drivers |
| `stitia_wide` | SPICE (spice/stitia_wide.spice) | the two-mode TIA: the same drawn blocks with rgc, mode_sw and the switched networks, selected by `wide` |

Every analog block is drawn in Magic by its own script, with the kit's device generators and
the drawing procedures of layout/draw.tcl, and is signed off extracted, with a LEF abstract
(build/layout/CELL.lef). The OTA's stages are schematic leaf cells inside the drawn `ota`.

The [datasheet](doc/datasheet.md) describes the whole TIA. The blocks have their own pages:
[doc/ota.md](doc/ota.md) (OTA, CMFB, loop), [doc/offset_calibration.md](doc/offset_calibration.md)
(comparator, logic, calibration), [doc/model.md](doc/model.md) (the Verilog-A model) and
[doc/wide_mode.md](doc/wide_mode.md) (the wide mode: its filter, poles and loop).

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 6bc4438
(2026-12-23), with an empty HOME and a read-only copy of the shared folder beside it, unless a
row names its own. signoff/layout.toml ended **SIGNOFF PASS**, and signoff/stitia.toml ended
SIGNOFF OPEN: every narrow row is met, and the two wide bandwidth rows below stand in the
pending list. The last release run, `signoff run --release` on both configurations on a clean
clone of commit 6bc97d6 (2026-12-22), ended SIGNOFF PASS with nothing pending. Every transistor
figure is **extracted**: every
analog block (ota, cmfb_dda, bias, offset_dac, offset_comp) is its drawn cell, extracted with
its wiring capacitance, and Rf, Cf, Cin and Rin are the kit's devices. "Worst" is over the corners the row runs: tt (1.8 V),
slow (ss, 1.62 V, res and cap high), fast (ff, 1.98 V, res and cap low) and the project's own
fast_high_passives (ff, 1.98 V, res and cap high), each at -40, 27 and 85 C where the row says
so, and over 8 fixed-seed mismatch samples a corner (tt at 27 C, slow at -40 C, fast at 85 C)
for the offset rows. The full table, with min, typical and max, is in the
[datasheet](doc/datasheet.md).

| row | limit | tt, 27 C | worst | where | state |
|---|---|---|---|---|---|
| loop gain at 10 MHz | >= 6 dB | 16.3 dB | 11.75 dB | fast_high_passives, 85 C | met (extracted) |
| phase margin | >= 50 deg | 72.7 deg | 60.8 deg | fast, 85 C | met (extracted) |
| phase margin, every block drawn (signoff/layout.toml) | >= 50 deg | 72.7 deg | 60.8 deg | fast, 85 C | met (extracted) |
| gain margin (from stb's gain_reduction_margin_db) | printed | 11.1 dB | 7.8 dB | fast_high_passives, -40 C | printed (extracted) |
| CM loop phase margin | >= 45 deg | 85.8 deg | 78.5 deg | fast, -40 C | met (extracted) |
| CM loop phase margin, every block drawn (signoff/layout.toml) | >= 45 deg | 85.8 deg | 78.5 deg | fast, -40 C | met (extracted) |
| IM3 at 1 MHz, 50 uA tones at 10 and 19 MHz | <= -55 dBc | -108.8 dBc | -92.8 dBc | fast_high_passives, 85 C | met (extracted) |
| IM3 slope, 3x run at tt only (2 +- 0.3) | printed | 2.05 dB/dB | 2.05 / 2.07 | tt 27 C / tt -40 C | printed |
| model IM3 against the transistors | <= 3 dB | 0.40 dB | 0.64 dB | slow, -40 C | met (model against extracted) |
| noise, 10 kHz-2.5 MHz | <= 70 uV rms | 43.3 uV | 55.3 uV | fast_high_passives, 85 C | met (extracted) |
| noise with the DAC at codes 0 and 63 (the project's own row) | <= 70 uV rms | 45.6 uV | 57.5 uV | fast_high_passives, 85 C | met (extracted) |
| offset after calibration (8 samples a corner) | <= 10 mV | 2.73 mV (worst of 8) | 2.73 mV | tt, sample 4 | met (extracted) |
| offset before calibration (beside it) | printed | 5.68 mV (worst of 8) | 6.10 mV | fast, sample 4 | printed |
| power after calibration | <= 5 mW | 3.67 mW | | tt only | met (extracted) |
| transimpedance, typical | 3.8-4.2 kOhm | 3.981 kOhm | | tt only | met (extracted) |
| transimpedance, every corner | 3.2-4.9 kOhm | 3.981 kOhm | 3.349 / 4.615 kOhm | fast -40 C / slow 85 C | met (extracted) |
| output CM (the project's own row) | 0.45-0.55 V | 0.494 V | 0.474 V | fast_high_passives, 85 C | met (extracted) |
| logic bench failures | 0 | 0 | | no SPICE corner | met (RTL, Icarus) |
| outputs unknown after reset | 0 | 0 | | no SPICE corner | met (RTL, Icarus) |
| setup slack, 5% derate | >= 0 ns | | 95.14 ns | ss_n40C_1v60 | met (routed, OpenSTA at four corners) |
| hold slack, 5% derate | >= 0 ns | | 0.189 ns | ff_n40C_1v95 | met (routed, OpenSTA at four corners) |
| routing, DRC and DRV violations | 0 | | 0 | | met (stock OpenROAD flow) |
| stretch: IM3 | <= -62 dBc | -108.8 dBc | -92.8 dBc | fast_high_passives, 85 C | met (stretch, gates nothing) |
| stretch: noise | <= 45 uV rms | 43.3 uV | 55.3 uV | fast_high_passives, 85 C | missed at 6 of 12 points (stretch, gates nothing) |

The gain margin is how far the loop gain lies below 0 dB where the phase first passes -180 deg
(between 210 and 300 MHz). stb prints that loop gain as gain_reduction_margin_db, so its -7.8 dB
is a gain margin of 7.8 dB. The margin is least at fast_high_passives, -40 C, where the loop also
crosses 0 dB at 80 MHz, against 41 MHz at tt, 27 C. Above about 30 MHz the loop is nearly flat
(about 4 dB an octave), because s1's Rc-Cc zero, Rin's zero with Cin and the feedforward path
hold it up there. Cold adds about 2.5 dB to it (at 40 MHz, tt reads 2.8 dB at -40 C and 0.3 dB
at 27 C), because every stage's gm rises at its fixed current, and the high resistor corner adds
about 1.3 dB more (fast, -40 C: 2.5 dB; fast_high_passives, -40 C: 3.8 dB) through Rc, which
sets s1's gain above its zero. On a slope that shallow, 3.5 dB moves the crossing by a factor of
two and takes 3.4 dB off the gain margin ([doc/ota.md](doc/ota.md)). No row reads this margin.

The model row compares the Verilog-A model (model/, [doc/model.md](doc/model.md)) with the
extracted transistor TIA at each corner's own temperature (tt 27 C, slow -40 C, fast and
fast_high_passives 85 C). Its stage fits use the OTA's stage cells, which are schematics inside
the drawn `ota`, so signoff prints the row as met on the schematic, and the drawn cmfb_dda,
whose units the bench finds by their nets. On commit 6bc97d6 the same bench closed the model's
loop gain against the extracted TIA within 0.13 dB and 0.12 deg at 10 and 19 MHz, its common-mode loop gain within
0.60 dB at 9 and 20 MHz, and every stage in place within 0.07 dB and 0.54 deg, at every corner.

Every block passes the kit's KLayout DRC deck and Magic's rules with no error, matches its
schematic in netgen, and has a LEF abstract that signoff's lef check passes (same run, and for
bias `signoff run signoff/layout.toml` on commit 1dc4f6f):

| block | area (um2) | wiring capacitance (fF) |
|---|---|---|
| ota | 39,940 | 2,665 |
| cmfb_dda | 4,457 | 338 |
| bias | 5,243 | 442 |
| offset_dac | 11,357 | 1,337 |
| offset_comp | 11,255 | 685 |

![drawn blocks](doc/figures/blocks_layout.png)

The picture shows the drawn blocks to scale (`make pictures`). The routed calibration logic is
in [doc/figures/stitia_cal_layout.png](doc/figures/stitia_cal_layout.png).

Five planted faults are caught, each a patch applied to a copy (tests/faults/):

| fault | caught by |
|---|---|
| cmfb_dda's bypass capacitor on cmc (schematic and layout) | row cm_phase_margin |
| cmfb_dda's pair A with its gates swapped (schematic and layout; moves the model's loop-gain closure from -0.13 to -27.8 dB at tt) | row loop_gain_10meg |
| the input pair's dummy gates on inp (layout/ota.tcl) | LVS of signoff/layout.toml |
| stitia_cal keeps the trial bit when cmp is 1 (RTL) | row logic_bench |
| stitia_cal's done flop left out of reset (RTL) | row logic_reset |

On the pair-A copy the model bench prints its loop closure and then fails, because the model's
two-tone transient does not converge with the swapped pair's fits (notes/failures.md); that
figure comes from `signoff sim signoff/stitia.toml model --corner tt` on a patched copy of the
same design.

### Wide mode

The wide mode (doc/wide_mode.md) runs on the SPICE level `stitia_wide`: the drawn blocks
extracted, rgc and mode_sw as schematics, so signoff prints its rows "on the schematic". Its
rgc takes every bias from a tracking reference, so that its transconductances follow 1/R of
res_high_po, and its inputs' common-mode loop drives the load chain's midpoint through a shifted
diode and a bounded steering pair. Every figure below comes from the same `.ci/run` on 6bc4438.
Corners and temperatures are as above; IM3 runs at each corner's own temperature, and the
offsets and the -3 dB frequency over 8 mismatch samples at tt, slow and fast.

| row | limit | tt, 27 C | worst | where | state |
|---|---|---|---|---|---|
| transimpedance, typical | 3.8-4.2 kOhm | 3.878 kOhm | | tt only | met |
| transimpedance, every corner | 3.2-4.9 kOhm | 3.878 kOhm | 3.526 / 4.584 kOhm | fast -40 C / fast_high_passives 85 C | met |
| -3 dB frequency, typical (own row) | 9-11 MHz | 10.53 MHz | | tt only | met |
| -3 dB frequency, every corner | 7-15 MHz | 10.53 MHz | 7.15 / 16.24 MHz | slow 85 C / fast -40 C | missed at 3 of 12 points, all at fast (pending) |
| -3 dB frequency, 8 mismatch samples (own row) | 7-15 MHz | 10.37-11.46 MHz | 7.47 / 16.45 MHz | slow sample 1 / fast sample 6 | missed at 8 of 24 samples, all at fast (pending) |
| rejection at 3x the -3 dB frequency | >= 25 dB | 32.8 dB | 28.7 dB | slow, -40 C | met |
| passband peaking (own row) | <= 1.5 dB | 0.02 dB | 0.62 dB | fast, 85 C | met |
| step overshoot, 10 uA (own row) | <= 20 % | 8.2 % | 14.6 % | fast, 85 C | met |
| phase margin | >= 50 deg | 77.4 deg | 50.5 deg | fast, 85 C | met |
| gain margin (stb_wide's gain_margin_db) | printed | 9.2 dB | 5.7 dB | fast_high_passives, -40 C | printed |
| CM loop phase margin | >= 45 deg | 109.6 deg | 89.3 deg | fast_high_passives, -40 C | met |
| input CM loop phase margin, rgc (own row) | >= 45 deg | 70.5 deg | 61.6 deg | slow, -40 C | met |
| virtual grounds' CM swing 25-30 us after a kick (own row) | <= 1 mV | 0 mV | 0 mV | every point | met |
| IM3 at 1 MHz, 50 uA tones at 30 and 59 MHz (own row) | <= -55 dBc | -73.9 dBc | -72.5 dBc | fast | met (stretch -62 met) |
| noise, 10 kHz-10 MHz (own row) | <= 140 uV rms | 110.0 uV | 139.4 uV | fast_high_passives, 85 C | met; stretch 100 uV missed at 9 of 12 points |
| input common mode (own row) | 0.45-0.55 V | 0.500 V | 0.4999 / 0.5009 V | slow -40 C / fast_high_passives 85 C | met |
| virtual-ground common mode (own row) | 0.45-0.55 V | 0.501 V | 0.4995 / 0.5024 V | fast_high_passives 85 C / fast 85 C | met |
| offset after calibration, 8 samples (own row) | <= 10 mV | | 2.90 mV | tt, sample 6 | met |
| offset before calibration (beside it) | printed | | 6.07 mV | slow, sample 3 | printed |
| power after calibration | <= 5 mW | 4.62 mW | | tt only | met |

The -3 dB frequency still leaves the window at fast, because the pair's Q grows with gm_CG
(1 + A) times the source's fixed 500 Ohm, so it peaks where R is low (0.62 dB at fast against
0.02 dB at slow). Three attempts are recorded in notes/failures.md and signoff/pending. The
noise row holds with 0.6 uV to spare at fast_high_passives, 85 C. cal_wide powers up in narrow
mode and raises `wide` at a steady supply, so the rows that read it show the reference's
start-up on a change of mode.

`.ci/run` on that clone took 30.8 minutes and 217 CPU-minutes (user + sys) on 8 cores with the
machine otherwise idle, against the 30 minutes and 150 CPU-minutes of its budget, so its CPU
time stands in signoff/pending. The long transients are already cut to what their floor tests
need: im3 reads 1 us after 1.5 us of settling at a 0.2 ns step with its 3x slope run at tt only,
im3_wide reads 1 us after 1 us with its 3x run at tt only, and cal and cal_wide have little
slack around the calibration. The model bench's transistor two-tone (4 us at 0.1 ns at four
corners) was not shortened, and it runs longest. kick_wide adds twelve 30 us transients.

signoff/pending lists no row of signoff/layout.toml. Besides the two bandwidth rows it lists the
parts of the plan that are not built yet: rgc and mode_sw are not drawn, the Verilog-A model
covers narrow mode only, the narrow rows run on `stitia` until rgc and mode_sw are drawn
(doc/narrow_switches.md shows what the switches cost them at tt), and the whole TIA as one
drawn macro. The crossings and the blocker-headroom records were not run again on the new rgc:
doc/crossings.md is still the record of 699e7dd and doc/blocker_headroom.md that of the first
cut (at tt, 27 C, narrow mode holds -55 dBc beyond 10 times 50 uA; at fast_high_passives,
85 C, 10 times 50 uA fails -55 dBc; the first cut's wide mode holds it up to 4.4 times at tt),
and their pending rows say so.

The offsets at tt are the worst of the 8 mismatch samples at tt. The corner crossings
(doc/crossings.md), stb at low bias (doc/stb_low_bias.md), the blocker recovery
(doc/blocker_recovery.md) and the model's IM3 against blocker offset (doc/model_sweeps.md) are
recorded runs outside CI, each naming its run. They were made with every block drawn and
extracted: `make stb-low-bias` on commit 02e9ef3, `make blocker-recovery` and `make
model-sweeps` on commit 330078a, and `make crossings` on commit 699e7dd, which also runs the
wide mode's ac_wide and stb_wide at the crossings (its input and virtual-ground common mode held
0.477-0.504 V at every crossing; three misses there stand in signoff/pending). `make mode-change`
on commit 699e7dd (doc/mode_change.md, the first cut of the rgc) changes mode both ways on a calibrated TIA at tt, slow
and fast: each new calibration ends with done high and the output within 0.86 mV, and the
outputs move by 11.3 mV at most (slow, into wide) before the first decision. Against the earlier records, made with only the OTA
drawn, the loop figures moved by 0.6 deg and 0.1 dB or less, Zt, noise and power by under 0.4%,
the recovery times by under 1 ns, and the model's IM3 by 0.7 dB or less except at tt, 70 MHz
(2.9 dB, a point with no transistor run beside it). The comparator's figures moved most,
because it is now its drawn cell (doc/crossings.md, doc/offset_calibration.md).

## Commands

The whole TIA at typical (power-up, calibration through the logic in Icarus, then a 10 uA
current step; prints its figures):

    make tia

The wide mode at typical (power-up in narrow mode, the change to wide, calibration, then the
step):

    make tia-wide

The tests (what .ci/run calls; the project's own tests, then the runs and sign-off below):

    make test

`make layout` draws every block (layout/CELL.tcl in Magic, each in its own work folder
build/layout/CELL, into build/layout/CELL.gds and its LEF abstract build/layout/CELL.lef), and
`make pictures` draws the layout pictures (figures/picture.py). `make model` compiles the
Verilog-A model with OpenVAF, `make logic` runs the calibration logic's bench in Icarus, `make
flow` runs the stock OpenROAD flow on stitia_cal and times it, and `make datasheet` redraws the
datasheet's curves. `make signoff` runs `signoff run` on each configuration in signoff/, and
`signoff sim signoff/stitia.toml BENCH --corner tt` runs one bench at one corner while working
(benches: stb, im3, noise, noise_ends, cal, model, logic, flow, op, ota_ac, dac, comp, rnoise, im3_paths,
and for the wide mode ac_wide, stb_wide, stb_rgc_cm, kick_wide, noise_wide, step_wide, im3_wide,
cal_wide, mode_sw and rgc_track). op, ota_ac and im3_paths read the stage cells, and rgc_track the rgc's devices, so
they run with `--schematic`.
`signoff extract signoff/layout.toml CELL` extracts one drawn block and matches it to its
schematic in seconds.

The recorded runs outside CI, each writing its record into doc/:

    make crossings          # each block's shortest bench at the corner crossings
    make stb-low-bias       # stb at ibias 3 and 5 uA, every corner
    make blocker-recovery   # 500 uA tones at 10 and 19 MHz for 2 us, then the recovery time
    make model-sweeps       # IM3 against blocker offset on the model, with transistor points
    make flow-picture       # the routed stitia_cal's picture
    make mode-change        # a calibrated TIA changes mode both ways, at tt, slow and fast
    make narrow-switches    # stb, noise and cal at tt on stitia and through the mode switches
    make blocker-headroom   # IM3 against tone level, 1 to 10 times 50 uA, both modes at tt

## Sign-off

The project needs `signoff`, the workplace's sign-off command (on PATH in this machine's image),
with ngspice 45 (d_cosim, Icarus), xschem, Magic, netgen, KLayout, OpenVAF, Yosys, OpenROAD
with its flow under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. signoff judges two
configurations against their locked limits: signoff/stitia.toml (`signoff/stitia.limits.toml`,
every row of the specification on the whole TIA) and signoff/layout.toml
(`signoff/layout.limits.toml`, DRC, LVS, extraction and LEF of every drawn block, and both loops'
margins on the fully drawn TIA). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure stands on the pending list, `signoff/pending`, which CI
prints: rows not met and parts of the specification not built yet, each with its reason.
`signoff run CONFIG --release` holds the release bars, where nothing may be open.

## Layout of the repository

- `xschem/` leaf cells; `spice/` the levels above; `rtl/` the calibration logic
- `layout/` one Magic script a drawn block and their shared drawing procedures (draw.tcl)
- `model/` the Verilog-A model, the SPICE level that places its elements, and the model bench
  with its fits and sweeps
- `flow/` the OpenROAD flow's configuration, constraints and timing script for stitia_cal
- `benches/` plain ngspice decks, their Tcl measurement scripts and the recorded runs' scripts
- `figures/` the scripts that draw the datasheet's curves and the layout pictures
- `tests/` the project's own tests (Tcl harness `tests/run.tcl`), test decks and cases
- `signoff/` the configurations, the locked limits' copies and the pending list
- `doc/` datasheets, figures and recorded runs; `doc/design_review.rst` the design review table;
  `notes/failures.md` design failures met
