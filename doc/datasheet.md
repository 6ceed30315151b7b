# stitia: datasheet

stitia is a baseband transimpedance amplifier (TIA) for one I or Q path of a SAW-less FDD
cellular IoT receiver with a 5 MHz channel, on SKY130 at 1.8 V. It takes the differential
current of a passive mixer and delivers a differential voltage with 4 kOhm of transimpedance and
a first-order roll-off at 2.5 MHz. Input and output common mode are both 0.5 V.

Its main feature is out-of-band linearity. The OTA has three stages and no Miller capacitor, so
its loop gain stays high up to the blocker offsets (10 and 19 MHz). The virtual grounds barely
move there, and the OTA absorbs almost no blocker current. The loop is stabilised by zeros in the
OTA and in the feedback path, with a feedforward transconductor in the output stage ("Analysis
and Design of Highly Linear Base-Band Filters for SAW-Less FDD Receivers", doctoral thesis,
Pavia, 2019, chapter 2). At power-up a 6-bit current DAC, a comparator and a small SAR logic
cancel the output offset.

## Block diagram

One side is drawn, and the other mirrors it.

```
                     Cf 31.6 pF
                +--------||---------+
                +-----/\/\/\/\------+  Rf 2 kOhm
                |                   |
 inp -----------+------[ ota ]------+----------+--------> outp
 (mixer)        |         ^ cmc                |
            Rin 50 Ohm    |                    +--> [ cmfb_dda ] <-- vcm
            Cin 130 pF    +-------------------------------+
                |                              |
               vss                             +--> [ offset_comp ] --> cmp
                                                                         |
   [ offset_dac ] --> inp, inn                  clk, rst_n --> [ stitia_cal ]
        ^                                                        |
        +-------------------- d5..d0 ----------------------------+

   [ bias ] <-- ibias 10 uA, to the OTA, cmfb_dda, offset_dac and offset_comp
```

| block | function |
|---|---|
| `ota` | three-stage OTA: lvt PMOS input pair with an Rc-Cc zero, NMOS common source, class-A output with a feedforward transconductor, drawn in Magic |
| `cmfb_dda` | differential-difference amplifier that holds the output common mode at vcm |
| `bias` | mirrors of the 10 uA reference current, with no self-biased loop |
| `offset_dac` | 6-bit current steering into the virtual grounds, +-50 mV at the output |
| `offset_comp` | preamplifier, StrongARM latch and SR latch, with its own bias leg that is off after calibration |
| `stitia_cal` | SystemVerilog SAR logic that runs the calibration at power-up |

The blocks are described in [ota.md](ota.md) (OTA, CMFB and loop) and
[offset_calibration.md](offset_calibration.md) (DAC, comparator, logic and calibration).

## Pins

The analog part is the subcircuit `stitia` (spice/stitia.spice). The calibration logic
`stitia_cal` (rtl/stitia_cal.sv) drives its digital inputs.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ibias | input | 10 uA reference current, sunk by the bias cell's reference diode |
| vcm | input | 0.5 V reference for the output common mode (gates only) |
| inp, inn | input | virtual grounds, where the mixer current enters (0.5 V common mode) |
| outp, outn | output | differential output, which rises when current is drawn out of inp |
| clk | input | comparator clock, 1 MHz during calibration |
| cmp_en | input | comparator enable from stitia_cal (no bias current when low) |
| d5 to d0 | input | DAC code from stitia_cal |
| cmp | output | comparator decision to stitia_cal, high when V(outp) > V(outn) |

| stitia_cal pin | direction | description |
|---|---|---|
| clk | input | the same 1 MHz clock |
| rst_n | input | asynchronous reset, active low, which holds code 32 |
| cmp | input | comparator decision |
| d[5:0] | output | DAC code |
| cmp_en | output | comparator enable |
| done | output | high when the code is final |
| wide | input | mode: low for narrow, high for wide; synchronised by two flops, and each change restarts the calibration |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference current ibias | | 10 | | uA |
| vcm | | 0.5 | | V |
| input common mode | | 0.5 | | V |
| source impedance, differential | | 1 | | kOhm |
| load, each output to 0.5 V | | 10 kOhm and 1 pF | | |
| clock during calibration | | 1 | | MHz |

Digital pins are 1.8 V CMOS. The testbenches drive them through 50 Ohm with 1 ns edges.

The figures below were simulated at these corners of process, supply and passives.

| corner | transistors | vdd | resistors and capacitors |
|---|---|---|---|
| tt | typical | 1.8 V | typical |
| slow | ss | 1.62 V | high |
| fast | ff | 1.98 V | low |
| fast_high_passives | ff | 1.98 V | high |

## Power-up and calibration

You power up stitia as follows:
1. Ramp vdd, ibias and vcm. The testbench ramps them together over 2 us.
2. Hold rst_n low and start the 1 MHz clock. The code stays at 32 (mid scale).
3. Release rst_n, in either clock phase, with no signal at the input and the source connected.
4. stitia_cal raises cmp_en at the next falling edge, then decides one bit at each of the six
   falling edges that follow, from bit 5 to bit 0.
5. done rises and cmp_en falls. The code holds, and the comparator draws no bias current.

Calibration takes 7 clock periods after reset is released. The residual offset is within one
LSB (1.6 mV) plus the comparator's own offset. To calibrate again, you assert rst_n and repeat
from step 3. The clock can keep running after done, because the comparator stays off.

![calibration](figures/cal_transient.png)

The figure shows the whole TIA at tt, 27 C (mismatch sample 2): V(outp)-V(outn) on top, the
code and cmp_en below. The offset is 0.24 mV at code 32 and 1.48 mV after calibration at code
31. The first decision, at code 32, found the output above zero, so the search ends below 32,
within one LSB of zero. A 10 uA differential current step at 19 us (dashed) then moves the
output by Zt times 10 uA, and Zt is read from the means over the two shaded windows.

## Wide mode

The two-mode TIA `stitia_wide` (spice/stitia_wide.spice) has the pins of `stitia` and one more,
`wide`. High selects a third-order Butterworth response at 10 MHz for a 20 MHz channel: a
regulated-cascode current filter (`rgc`) ahead of the TIA gives the complex pair, and a smaller
feedback capacitor gives the real pole. Zt stays at 4 kOhm, and the rgc draws no current in
narrow mode. The calibration logic takes `wide` as well (pin table above). The filter, its loop
and its switches are described in [wide_mode.md](wide_mode.md). Its rows in the table below
read "extracted, rgc and mode_sw schematics", because rgc and mode_sw are not drawn yet. Two of
them miss their limits at fast (the -3 dB frequency at every temperature, and over the mismatch
samples) and stand in signoff/pending.

## Electrical characteristics

Each row covers the corners and temperatures given. Min and max name where they occur, and
typ is the figure at tt, 27 C. View extracted means that every block is its drawn cell,
extracted with its wiring capacitance; Rf, Cf, Cin and Rin are the kit's devices. The model row compares the Verilog-A model with the extracted TIA at
each corner's own temperature ([model.md](model.md)). The logic rows come from the RTL in
Icarus, and the flow rows from the routed block in OpenSTA. The offsets come from 8 fixed-seed
mismatch samples at each of tt (27 C), slow (-40 C) and fast (85 C). The wide mode's IM3 runs at
each corner's own temperature.

<!-- electrical characteristics: begin -->

Generated by benches/datasheet_table.tcl from spec/values.csv of `.ci/run` (`signoff run signoff/stitia.toml`) on a clean clone of commit 6bc4438, 2026-12-23 19:53 UTC. Do not edit by hand.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|---|
| Differential loop gain at 10 MHz, extracted OTA (`loop_gain_10meg`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 11.75 (fast_high_passives, 85 C) | 16.27 | 20.41 (fast, -40 C) | dB | >= 6 | extracted |
| Differential loop phase margin, extracted OTA (`phase_margin`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 60.77 (fast, 85 C) | 72.69 | 81.39 (fast_high_passives, 85 C) | deg | >= 50 | extracted |
| Input-referred IM3 at 1 MHz, 50 uA-peak tones at 10 and 19 MHz, extracted OTA (`im3`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | -113.9 (fast_high_passives, -40 C) | -108.8 | -92.81 (fast_high_passives, 85 C) | dBc | <= -55 (stretch <= -62) | extracted |
| Differential output noise 10 kHz to 2.5 MHz, with source and DAC noise, extracted OTA (`noise`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 32.88 (fast, -40 C) | 43.34 | 55.25 (fast_high_passives, 85 C) | uV rms | <= 70 (stretch <= 45) | extracted |
| Largest \|differential output\| over 2 us after calibration, whole TIA, mismatch run (`offset_after_cal`) | tt, slow, fast, 8 samples each | 0.04997 (slow, sample 7) |  | 2.731 (tt, sample 4) | mV | <= 10 | extracted |
| Power from the supply after calibration, typical corner (`power`) | tt |  | 3.672 |  | mW | <= 5 | extracted |
| \|Model IM3 - extracted transistor IM3\| at the im3 conditions (`model_agreement`) | tt, slow, fast, fast_high_passives | 0.081 (fast) | 0.398 | 0.635 (slow) | dB | <= 3 | model against extracted |
| Largest \|differential output\| over 2 us before calibration (DAC at mid-scale), printed beside offset_after_cal (`offset_before_cal`) | tt, slow, fast, 8 samples each | 0.3551 (fast, sample 6) |  | 6.095 (fast, sample 4) | mV | printed | extracted |
| In-band differential transimpedance, whole TIA after calibration, typical (`transimpedance_typ`) | tt |  | 3.981 |  | kOhm | 3.8 to 4.2 | extracted |
| In-band differential transimpedance, whole TIA after calibration, every corner (`transimpedance`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 3.349 (fast, -40 C) | 3.981 | 4.615 (slow, 85 C) | kOhm | 3.2 to 4.9 | extracted |
| Common-mode loop (DDA CMFB) phase margin (`cm_phase_margin`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 78.5 (fast, -40 C) | 85.82 | 92.2 (slow, 85 C) | deg | >= 45 | extracted |
| Failed checks of the self-checking calibration-logic bench (`logic_bench`) | no SPICE corner |  | 0 |  | checks | <= 0 | RTL, Icarus |
| Outputs unknown after reset (`logic_reset`) | no SPICE corner |  | 0 |  | outputs | <= 0 | RTL, Icarus |
| Worst setup slack, slow and fast corners, 5% derate (`flow_setup_slack`) | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95 |  | 95.14 |  | ns | >= 0 | routed, OpenSTA |
| Worst hold slack, slow and fast corners, 5% derate (`flow_hold_slack`) | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95 |  | 0.189 |  | ns | >= 0 | routed, OpenSTA |
| Routing and DRC violations after the stock flow (`flow_violations`) | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95 |  | 0 |  | violations | <= 0 | routed, OpenSTA |
| Wide mode: differential transimpedance at 1 MHz after calibration, typical (`wide_transimpedance_typ`) | tt |  | 3.878 |  | kOhm | 3.8 to 4.2 | extracted, rgc and mode_sw schematics |
| Wide mode: differential transimpedance at 1 MHz after calibration, every corner (`wide_transimpedance`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 3.526 (fast, -40 C) | 3.878 | 4.584 (fast_high_passives, 85 C) | kOhm | 3.2 to 4.9 | extracted, rgc and mode_sw schematics |
| Wide mode: -3 dB frequency re 1 MHz, every corner (`wide_bandwidth`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 7.149 (slow, 85 C) | 10.53 | 16.24 (fast, -40 C) | MHz | 7 to 15 | extracted, rgc and mode_sw schematics |
| Wide mode: rejection at three times the measured -3 dB frequency, re 1 MHz (third order) (`wide_rejection`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 28.72 (slow, -40 C) | 32.75 | 40.06 (fast, 85 C) | dB | >= 25 | extracted, rgc and mode_sw schematics |
| Wide mode: differential TIA loop phase margin (`wide_phase_margin`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 50.54 (fast, 85 C) | 77.43 | 89.12 (slow, 85 C) | deg | >= 50 | extracted, rgc and mode_sw schematics |
| Wide mode: common-mode loop phase margin (`wide_cm_phase_margin`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 89.25 (fast_high_passives, -40 C) | 109.6 | 117.7 (slow, 85 C) | deg | >= 45 | extracted, rgc and mode_sw schematics |
| Wide mode: power from the supply after calibration, typical (`wide_power`) | tt |  | 4.625 |  | mW | <= 5 | extracted, rgc and mode_sw schematics |
| Differential output noise 10 kHz to 2.5 MHz with the DAC static at code 0 and at code 63, the worse of the two (`noise_dac_ends`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 35.07 (fast, -40 C) | 45.56 | 57.5 (fast_high_passives, 85 C) | uV rms | <= 70 | extracted |
| Output common mode after calibration, every corner and temperature (`output_cm`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 0.4735 (fast_high_passives, 85 C) | 0.4942 | 0.5091 (slow, -40 C) | V | 0.45 to 0.55 | extracted |
| Wide mode: -3 dB frequency re 1 MHz, typical (`wide_bandwidth_typ`) | tt |  | 10.53 |  | MHz | 9 to 11 | extracted, rgc and mode_sw schematics |
| Wide mode: -3 dB frequency re 1 MHz over 8 mismatch samples (`wide_bandwidth_mismatch`) | tt, slow, fast, 8 samples each | 7.469 (slow, sample 1) |  | 16.45 (fast, sample 6) | MHz | 7 to 15 | extracted, rgc and mode_sw schematics |
| Wide mode: passband peaking re 1 MHz (`wide_peaking`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 0.009171 (tt, -40 C) | 0.01528 | 0.6171 (fast, 85 C) | dB | <= 1.5 | extracted, rgc and mode_sw schematics |
| Wide mode: overshoot of the output on a 10 uA current step (`wide_overshoot`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 5.178 (slow, 85 C) | 8.217 | 14.55 (fast, 85 C) | % | <= 20 | extracted, rgc and mode_sw schematics |
| Wide mode: input-referred IM3 at 1 MHz, 50 uA-peak tones at 30 and 59 MHz (`wide_im3`) | tt, slow, fast, fast_high_passives | -79.07 (fast_high_passives) | -73.89 | -72.52 (fast) | dBc | <= -55 (stretch <= -62) | extracted, rgc and mode_sw schematics |
| Wide mode: differential output noise 10 kHz to 10 MHz, with source and DAC noise (`wide_noise`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 85.32 (fast, -40 C) | 110 | 139.4 (fast_high_passives, 85 C) | uV rms | <= 140 (stretch <= 100) | extracted, rgc and mode_sw schematics |
| Wide mode: common mode of the input pins (the rgc's inputs) (`wide_input_cm`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 0.4999 (slow, -40 C) | 0.5003 | 0.5009 (fast_high_passives, 85 C) | V | 0.45 to 0.55 | extracted, rgc and mode_sw schematics |
| Wide mode: common mode of the TIA's virtual grounds (`wide_virtual_ground_cm`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 0.4995 (fast_high_passives, 85 C) | 0.501 | 0.5024 (fast, 85 C) | V | 0.45 to 0.55 | extracted, rgc and mode_sw schematics |
| Wide mode: phase margin of the rgc's input common-mode loop, broken at its CMFB's output (`wide_input_cm_phase_margin`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 61.57 (slow, -40 C) | 70.54 | 80.1 (fast, 85 C) | deg | >= 45 | extracted, rgc and mode_sw schematics |
| Wide mode: virtual grounds' common-mode swing 25-30 us, after a 2 uA, 100 ns kick into each input at 1 us (`wide_cm_kick`) | tt, slow, fast, fast_high_passives at -40, 27, 85 C | 0 (tt, -40 C) | 0 | 0 (tt, -40 C) | mV | <= 1 | extracted, rgc and mode_sw schematics |
| Wide mode: largest \|differential output\| over 2 us after calibration, mismatch run (`wide_offset_after_cal`) | tt, slow, fast, 8 samples each | 0.01005 (slow, sample 3) |  | 2.904 (tt, sample 6) | mV | <= 10 | extracted, rgc and mode_sw schematics |
| Wide mode: largest \|differential output\| over 2 us before calibration, printed beside wide_offset_after_cal (`wide_offset_before_cal`) | tt, slow, fast, 8 samples each | 0.4193 (fast, sample 6) |  | 6.067 (slow, sample 3) | mV | printed | extracted, rgc and mode_sw schematics |

<!-- electrical characteristics: end -->

The IM3 of the `im3` row is the 1 MHz product of two 50 uA-peak tones at 10 and 19 MHz,
referred to the input through the transimpedance at 1 MHz and taken against each tone. The
worse of the two is given.

The wide loop's gain margin, which no row reads, is printed by stb_wide beside its phase margin:
5.7 dB at worst (fast_high_passives, -40 C) and 6.8 dB or more at every other point, in the
same run as the table. The narrow loop's is 7.8 dB at worst (fast_high_passives, -40 C).

In wide mode the largest blocker that holds -55 dBc is recorded by `make blocker-headroom`
([blocker_headroom.md](blocker_headroom.md)). On the first cut of the rgc, at tt, 27 C, narrow
mode holds -55 dBc beyond 10 times 50 uA; at fast_high_passives, 85 C, 10 times 50 uA fails
-55 dBc. Wide mode held it up to 4.4 times (218 uA) at tt. That record has not been run on the
rgc with the tracking reference yet.

## Curves

### Transimpedance

![transimpedance](figures/zt_corners.png)

| place | Zt at 1 kHz (kOhm) | -3 dB (MHz) |
|---|---|---|
| tt, 27 C | 3.981 | 2.557 |
| slow, 85 C | 4.615 | 1.954 |
| fast, -40 C | 3.349 | 3.453 |
| fast_high_passives, 85 C | 4.576 | 1.917 |

The corners shown are the typical one, the two extremes of the transimpedance row and the corner
with the least loop gain at 10 MHz. The -3 dB frequency follows Rf Cf, so it moves with the
kit's resistor and capacitor corners.

### Loop gain

![loop gain](figures/stb_loop_gain.png)

The differential loop is drawn solid and the common-mode loop dashed, both at 27 C. The margins
at every corner and temperature are in [ota.md](ota.md).

### Output noise density

![noise density](figures/noise_density.png)

| place | density at 100 kHz (nV/rtHz) |
|---|---|
| tt, 27 C | 29.77 |
| slow, 85 C | 37.24 |
| fast, -40 C | 22.33 |
| fast_high_passives, 85 C | 39.20 |

The density includes the source, Rf, Rin and the DAC at code 32. Below 10 kHz flicker noise
rises, and above the band the density shows a shallow peak near 10 to 20 MHz before it falls.

### Noise contributions

The noise testbench's post script (benches/noise_contrib.tcl) groups the .noise contributions by
block, each integrated from 10 kHz to 2.5 MHz. The groups add in power to the total.

| group | tt, 27 C (uV rms) | fast_high_passives, 85 C (uV rms) |
|---|---|---|
| source, 500 Ohm a side | 22.73 | 26.89 |
| Rf | 11.37 | 12.54 |
| Rin | 3.84 | 5.32 |
| OTA | 33.95 | 45.43 |
| OTA s1 | 33.72 | 43.66 |
| OTA s2 | 3.82 | 12.26 |
| OTA s3 | 0.74 | 2.64 |
| offset_dac at code 32 | 8.09 | 8.97 |
| bias | 0.21 | 0.24 |
| cmfb_dda, offset_comp and the load | below 0.2 | below 0.2 |
| total | 43.34 | 55.25 |

The OTA is the extracted cell, in which Magic numbers the devices (X0, X1 and so on). The script
places each device in its stage by the nets on its drain and source, or on the ends of a
resistor or capacitor. These nets keep the schematic's names (o1p and o1n are the outputs of s1,
and xs1_cs is its tail node). A resistor segment between unnamed nets takes the stage of the
device beside it. The split agrees with a schematic run of the same testbench at tt, 27 C, which
gives 34.01, 3.65 and 0.72 uV rms for s1, s2 and s3 (on commit 6bc97d6). The largest single OTA
devices are the two Rdeg resistors under the loads of s1, at 11.45 uV rms each at tt, 27 C,
because the input pair is split into many fingers.

The table comes from `signoff sim signoff/stitia.toml noise` on commit 1dc4f6f, every block
extracted. Every drawn block is one flat cell, so its devices are placed in their group by the
instance they sit in (xdac, xbias and so on).

### Noise at the ends of the DAC's code

The DAC's 63 units copy one gate reference, so its noise cancels at code 32 and lands on one
virtual ground at codes 0 and 63. The noise_ends testbench holds those two codes to the same
70 uV rms in its own row, `noise_dac_ends` (see [offset_calibration.md](offset_calibration.md)
for the reference's sizing).

| place | codes 0 and 63 (uV rms) | code 32 (uV rms) | bias group at code 0 (uV rms) |
|---|---|---|---|
| tt, 27 C | 45.56 | 43.34 | 13.26 |
| slow, 85 C | 55.09 | 52.82 | 14.74 |
| fast, -40 C | 35.07 | 32.88 | 11.57 |
| fast_high_passives, 85 C | 57.50 | 55.25 | 14.99 |

Codes 0 and 63 agree within 0.01 uV at every point. The figures come from `signoff sim
signoff/stitia.toml noise_ends` and `signoff sim signoff/stitia.toml noise` on commit 1dc4f6f,
over the 12 points of both rows (35.07 to 57.50 uV rms at the ends).

### IM3 against blocker offset

![IM3 against offset](figures/im3_offset.png)

Each line is the model with two 50 uA-peak tones at f and 2f - 1 MHz, so the product falls at
1 MHz. The dots are the extracted transistor TIA at 5, 10 and 30 MHz with the same tones. The
model stays within 0.53 dB of the transistors at all 12 dots (largest at slow, -40 C, 10 MHz).

| place | worst model IM3 (dBc) | at f (MHz) | model at 10 MHz (dBc) |
|---|---|---|---|
| tt, 27 C | -95.0 | 3 | -108.9 |
| slow, -40 C | -100.2 | 3 | -110.6 |
| fast, 85 C | -80.1 | 3 | -94.0 |
| fast_high_passives, 85 C | -75.8 | 3 | -92.6 |

IM3 is highest for the closest tones (3 and 5 MHz), which lie just above the 2.5 MHz band edge,
where the transimpedance and so the output swing have fallen least. It stays at least 20 dB
below the limit of the im3 row at every offset from 3 to 100 MHz. The data are
doc/model_sweeps.csv, written by `make model-sweeps` on commit 330078a with every block drawn
and extracted, and doc/model_sweeps.md names that run.

### Wide mode transimpedance

![wide transimpedance](figures/zt_wide_corners.png)

The curves are the differential transimpedance of `stitia_wide` with `wide` high, from the ac_wide
testbench at tt, 27 C and at the two ends of the -3 dB frequency's spread (slow, 85 C and fast,
-40 C). The shaded band is the 7-15 MHz window of the wide_bandwidth row. The dot on each curve
is its rejection point, at three times its own -3 dB frequency, and the legend gives that
frequency and the rejection there, re 1 MHz. rgc and mode_sw are schematics and every other
block is extracted.

### Wide mode loop gain

![wide loop gain](figures/stb_wide_loop_gain.png)

The wide mode's differential loop is drawn solid and its common-mode loop dashed, from the
stb_wide testbench at tt, slow, fast and fast_high_passives, 27 C. The Tian probes sit at the OTA
outputs, as in the stb testbench. Below about 2 MHz the rgc drives the virtual grounds from a
high impedance, so the loop gain there is higher than in narrow mode.

Both wide figures are drawn by `tclsh figures/datasheet_figures.tcl wide` on the design of
commit 008a896 (2026-12-23), with rgc and mode_sw as schematics.

### Layout

![drawn blocks](figures/blocks_layout.png)

Every analog block is drawn in Magic, to the scale of the picture above (left to right: ota,
cmfb_dda, bias, offset_dac, offset_comp). Each passes the kit's KLayout DRC deck and Magic's
rules with no error, matches its schematic in netgen, and has a LEF abstract
(build/layout/CELL.lef, pins on metal3 and metal4, the rest as obstruction). The wiring
capacitance is what the C-only extraction adds to the devices, and every binding row simulates
that extraction.

| block | area (um2) | size (um) | wiring capacitance (fF) | matching |
|---|---|---|---|---|
| ota | 39,940 | 147 x 272 | 2,665 | input pair ABBA by rows with dummies, Cc units interleaved |
| cmfb_dda | 4,457 | 82 x 54 | 338 | the two pairs as a cross-coupled quad, tails ABBA |
| bias | 5,243 | 87 x 60 | 442 | MPB between its copies, MREF beside MPDF between dummies, MNDF in a dummy ring |
| offset_dac | 11,357 | 122 x 93 | 1,337 | unit sources and the pdac diode in one common-centroid array with a dummy ring |
| offset_comp | 11,255 | 88 x 128 | 685 | preamp pair ABBA with dummies, loads interleaved, latches mirrored |

The areas and capacitances are signoff's CELL.area_um2 and CELL.wiring_fF of `signoff run
signoff/layout.toml --release` on a clean clone of commit 6bc97d6, and for bias of `signoff run
signoff/layout.toml` on commit 1dc4f6f. The picture is drawn by
`make pictures` (the blocks picture on commit 1dc4f6f, the OTA's on 38e5420), with each block's
name in a band under the layout. Rf, Cf, Cin and Rin are kit devices in spice/stitia.spice
and are not drawn yet, so the capacitor area (about 0.16 mm2 of MIM) is not in the table.

![routed stitia_cal](figures/stitia_cal_layout.png)

The calibration logic is placed and routed by the stock OpenROAD flow on sky130hd. The picture
is drawn by `make flow-picture` on commit 6a56c31, which routes the block again from the RTL and
draws the flow's GDS with figures/picture.py. Its timing at four Liberty corners is in
[offset_calibration.md](offset_calibration.md).

All the curves come from one run of `make datasheet` on a clean clone of commit 6bc97d6
(2026-12-22), every block extracted. The calibration figure was drawn again, with its step and
the windows of Zt marked, from `signoff sim signoff/stitia.toml cal --corner tt --samples 2 --at
temp=27` on commit 38e5420, whose sample 2 reads the same figures as that run. The
transimpedance and noise curves come from benches/curves.sp, a plot-only testbench with the noise
testbench's circuit. Its transimpedance at 1 kHz and its density at 100 kHz agree with the cal
and noise testbenches within 0.2%.

## Estimates and limits

- The comparator's input noise is an estimate from .noise of the preamplifier held in its
  reset phase. It reads 58.7 uV rms at tt on the drawn cell and 77.3 uV rms on the schematic,
  because the drawn wiring on the preamplifier's outputs lowers its bandwidth
  ([offset_calibration.md](offset_calibration.md)). ngspice has no periodic noise analysis, and its devices are silent in
  transient, so the latch's noise and the decision's dither are not simulated.
- The noise row is a .noise run with the comparator held in reset and the DAC static at code
  32. The clock's own contribution is not simulated.
- The offsets come from 8 mismatch samples at each corner, which estimate sigma to about 25%.
  They are not a yield figure.
- Every block is drawn and extracted with capacitance only, so wire resistance is not simulated.
  Rf, Cf, Cin and Rin are the kit's devices, not drawn, so their wiring is not simulated either.
- The model holds no nonlinear capacitance and no swing on the bias nodes (doc/model.md). Its
  IM3 sweeps are checked against the transistors at 5, 10 and 30 MHz only.
- Supply rejection, ESD and pad parasitics are not simulated.

## Making the figures and the table

`make datasheet` runs figures/datasheet_figures.tcl, which needs the netlists, the logic and the
layout (`make netlists rtl layout`). It runs each bench through `signoff sim` into
build/datasheet and draws:

| figure | runs | script |
|---|---|---|
| figures/stb_loop_gain.png | stb at the four corners, 27 C | figures/stb_plot.tcl |
| figures/zt_corners.png, figures/noise_density.png | curves at four places | figures/curve_plot.tcl |
| figures/zt_wide_corners.png | ac_wide at tt, 27 C, slow, 85 C and fast, -40 C | figures/curve_plot.tcl |
| figures/stb_wide_loop_gain.png | stb_wide at the four corners, 27 C | figures/stb_plot.tcl |
| figures/cal_transient.png | cal at tt, 27 C, samples 1 and 2 | figures/cal_plot.tcl |
| figures/blocks_layout.png | build/layout/*.gds (`make pictures`) | figures/picture.py |
| figures/ota_layout.png | build/layout/ota.gds | figures/picture.py |
| figures/stitia_cal_layout.png | the flow's 6_final.gds (`make flow-picture`) | figures/picture.py |

The curves testbench is not in signoff/stitia.toml, so the script adds it to a scratch copy of
that configuration (build/datasheet/stitia.toml).

The script draws its three parts (narrow, wide and cal) in one run. You can draw one part alone
by naming it, for example `tclsh figures/datasheet_figures.tcl wide`. A run that misses a row
still draws its curve and prints the rows it missed.

figures/im3_offset.png is drawn apart, after `make model-sweeps`, by

    tclsh figures/im3_offset_plot.tcl doc/model_sweeps.csv doc/figures/im3_offset.png "model and extracted TIA"

which also prints the worst IM3 of each view and the largest gap between the model and the
extracted points.

After `signoff run signoff/stitia.toml`, you regenerate the table of electrical characteristics
with

    tclsh benches/datasheet_table.tcl

which reads build/signoff/stitia/spec/values.csv and the rows of signoff/stitia.toml, and writes
the table between the two markers of this file. It names the run by the commit of the checkout
that holds the values file. You can give another values file and document as arguments.

Each plot script can also run alone:

    tclsh figures/stb_plot.tcl OUT.png caption LABEL stb_loops.txt [LABEL stb_loops.txt ...]
    tclsh figures/cal_plot.tcl cal_wave.txt OUT.png caption
    $PYTHON_EXE figures/picture.py OUT.png WIDTH HEIGHT LAYOUT.gds [LAYOUT.gds ...]
    tclsh figures/im3_offset_plot.tcl SWEEPS.csv OUT.png caption
