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
| `ota` | SPICE (spice/ota.spice) | s1 -> s2 -> s3 and the feedforward path; no Miller capacitor |
| `cmfb_dda` | xschem | differential-difference amplifier for the output common mode |
| `bias` | xschem | mirrors of the 10 uA bench current |
| `offset_dac` | xschem | 6-bit current steering into the virtual grounds, +-50 mV at the output |
| `offset_comp` | xschem | preamplifier, StrongARM latch, SR latch; its own bias leg, off after calibration |
| `stitia` | SPICE (spice/stitia.spice) | the whole TIA: the blocks with Rf, Cf, Cin, Rin (kit devices) |
| `stitia_cal` | SystemVerilog (rtl/) | power-up SAR offset calibration |

Datasheets of the blocks: [doc/ota.md](doc/ota.md) (OTA, CMFB, loop),
[doc/offset_calibration.md](doc/offset_calibration.md) (comparator, logic, calibration).

## Results

All figures below come from one run: `.ci/run` on a clean clone of commit a5f68cb
(2026-12-21), whose `signoff run signoff/stitia.toml` ended **SIGNOFF OPEN** (every failure on
the pending list). Every figure is from the **schematic** (xschem leaf cells with junction areas
and estimated wire loads, the levels above in SPICE), simulated in ngspice with the kit's models;
nothing is drawn or extracted yet, and no figure comes from the model (not built yet). The rows'
own words say "extracted OTA": that is what they will hold once the OTA is drawn; today they hold
the schematic. "Worst" is over the corners the row runs: tt (1.8 V, 27 C), slow (ss, 1.62 V,
res/cap high) and fast (ff, 1.98 V, res/cap low), at -40, 27 and 85 C where the row says so, and
over 8 fixed-seed mismatch samples a corner for the offset rows.

| row | limit | tt, 27 C | worst | where | state |
|---|---|---|---|---|---|
| loop gain at 10 MHz | >= 6 dB | 16.6 dB | 13.3 dB | slow, 85 C | met (schematic) |
| phase margin | >= 50 deg | 73.9 deg | 61.7 deg | fast, 85 C | met (schematic) |
| CM loop phase margin | >= 45 deg | 95.6 deg | 89.3 deg | fast, -40 C | met (schematic) |
| IM3 at 1 MHz, 50 uA tones at 10 and 19 MHz | <= -55 dBc | -113.2 dBc | -96.0 dBc | fast | met (schematic) |
| IM3 slope, 3x run (2 +- 0.3) | printed | 1.96 dB/dB | 1.92 / 2.02 | slow / fast | printed |
| noise, 10 kHz-2.5 MHz | <= 70 uV rms | 43.6 uV | 53.2 uV | slow, 85 C | met (schematic) |
| offset after calibration (8 samples a corner) | <= 10 mV | 2.02 mV (worst of 8) | 3.17 mV | slow, sample 5 | met (schematic) |
| offset before calibration (beside it) | printed | 7.59 mV (worst of 8) | 7.70 mV | fast, sample 1 | printed |
| power after calibration | <= 5 mW | 3.60 mW | | tt only | met (schematic) |
| transimpedance, typical | 3.8-4.2 kOhm | 3.981 kOhm | | tt only | met (schematic) |
| transimpedance, every corner | 3.2-4.9 kOhm | 3.981 kOhm | 3.349 / 4.614 kOhm | fast -40 C / slow 85 C | met (schematic) |
| model IM3 against transistors | <= 3 dB | | | | pending: model not built |
| logic bench, reset test | 0 failures, 0 unknown | | | | pending: logic bench not built |
| flow slack and violations | >= 0 ns, 0 | | | | pending: flow not built |
| stretch: IM3 | <= -62 dBc | -113.2 dBc | -96.0 dBc | fast | met (stretch, gates nothing) |
| stretch: noise | <= 45 uV rms | 43.6 uV | 53.2 uV | slow, 85 C | missed at 4 of 9 points (stretch, gates nothing) |

The offset at tt is the worst of the 8 mismatch samples at tt; with nominal devices the cal
bench reads 0.81 mV before and after (code 31) and 3.60 mW. What stands open, and why, is
`signoff/pending`.

## Commands

The whole TIA at typical (power-up, calibration through the logic in Icarus, then a 10 uA
current step; prints its figures):

    make tia

The tests (what .ci/run calls; the project's own tests, then the runs and sign-off below):

    make test

`make signoff` runs `signoff run` on each configuration in signoff/, and
`signoff sim signoff/stitia.toml BENCH --corner tt` runs one bench at one corner while working
(benches: stb, im3, noise, cal, op, ota_ac, dac, comp, rnoise).

## Sign-off

The project needs `signoff`, the workplace's sign-off command (on PATH in this machine's image),
with ngspice 45 (d_cosim, Icarus), xschem and the SKY130 kit under `$PDK_ROOT`. signoff judges
the benches against the locked limits (`signoff/stitia.limits.toml`); its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on the
pending list, `signoff/pending`, which CI prints: rows not met and parts of the specification
not built yet, each with its reason.

## Layout of the repository

- `xschem/` leaf cells; `spice/` the levels above; `rtl/` the calibration logic
- `benches/` plain ngspice decks and their Tcl measurement scripts
- `tests/` the project's own tests (Tcl harness `tests/run.tcl`), test decks and cases
- `signoff/` the configuration, the locked limits' copy and the pending list
- `doc/` datasheets and figures; `docs/review.md` the design review table;
  `doc/design_review.rst` the second review's cases; `notes/failures.md` design failures met
