# stitia: the wide mode

In wide mode stitia serves a 20 MHz channel (10 MHz baseband) with a third-order Butterworth
response. A modified regulated-cascode current filter, the `rgc` cell, is placed ahead of the
TIA, and the TIA's feedback network is switched to a smaller one ("Analysis and Design of
Highly Linear Base-Band Filters for SAW-Less FDD Receivers", doctoral thesis, Pavia, 2019,
section 4.3). The `wide` pin selects the mode. In narrow mode the rgc draws no current and the
TIA is the one the [datasheet](datasheet.md) describes.

The two-mode TIA is the SPICE level `stitia_wide` (spice/stitia_wide.spice). It holds the same
drawn blocks as `stitia`, with `rgc` and `mode_sw` as schematics. The narrow rows still run on
`stitia` until rgc and mode_sw are drawn, so that the layout configuration's rows stay on drawn
cells.

## How it works

```
 inp --+--[narrow]-----------------------------------------------+--> vgp --> ota ... as narrow
       |                                                         |
       +--[wide]--> rgc input ----> native CG ----> mirror 12:10 -+    Rf 2 kOhm
                    Cwin 45 pF      gate from A      (to vgn:       Cf_w 7.6 pF (+24 pF in narrow)
                    44 uA sink      Cpfb from the    crossed)       Cin_w 33 pF, Rin_w 200 Ohm
                    CM loop to vcm  other side's h   sinks, servo   (+97 pF in narrow)
                                                                    outputs: 30 pF + 175 Ohm (wide)
```

The poles of the response come from two places:

- The rgc gives the complex pair (10 MHz, Q below 1). Each input is the source of a native NMOS
  common-gate device (CG). A boosting amplifier A, a PMOS differential pair on the two inputs,
  drives the CG gates from a tap of its resistive loads (A_L = gm_A R2, about 20 by the
  rgc_track figures below), so the input impedance is 1/(gm_CG (1 + A_L)), about 75 Ohm. The capacitor C' across the CG's gate
  and source and the input capacitor Cwin make the input inductive, as in eq. 4.3 of the
  thesis. Cpfb (2.6 pF) runs from each input to the other side's high-gain node h: that node
  moves in phase with the input, so Cpfb is positive feedback, which raises the pair's Q.
  Cwin - Cpfb (A_H - 1) stays positive, so the positive feedback never runs away.
- The TIA gives the real pole, Rf Cf_w, near 10 MHz.

The CG's drain current is mirrored into the virtual grounds with a ratio of 12:10, whose
effective gain reads about 1.31 at tt (rgc_track), because each output device sits at about
1.3 V of Vds against its diode's 0.7 V. That restores
the in-band current lost in the input impedance and the input switch, so Zt stays near 3.9 kOhm.
The mirror of the inp side drives vgn, so a current drawn from inp gives the same output sign in
both modes.

## Bias

Every current of the rgc that sets its response comes from one tracking reference, so the band
edge follows the passives rather than the transistors:

- **Reference.** A constant-gm cell of two lvt PMOS devices (1:4) and a 31 kOhm res_high_po
  resistor forces gm R of its diode device near 1.07. The diode device is a replica of A's pair:
  the same device type at the same inversion level (L=4 at four times the width per unit, which
  holds gm R within 1 % over the supply). It carries 2.1 uA at tt.
- **A.** A's tail (230 uA) and its load sinks are mirrors of the reference, so gm_A follows
  1/R and A_L, a product of gm_A and res_high_po, is set by a ratio. The pair is four times
  wider than in the first cut (W=960 um), which gives about 1.6 times the gm at the same
  current for less noise; its gate capacitance is counted in Cwin.
- **CG.** Each input has an NMOS sink of 44 uA, a degenerated mirror of the reference. The CG
  carries what the sink draws, so its bias no longer depends on the input level. At W=30 um
  the CG's gm/I moves with process as the replica's does, so gm_CG follows 1/R too.
- **Virtual grounds.** The mirrored bias is removed at each virtual ground by an NMOS sink from
  the same reference (about 90 % of it) and a trim that a slow servo sets, so that the virtual
  grounds' common mode stays at vcm. Because both sinks follow one reference, the trim keeps a
  few uA of range at every corner.
- **The rest.** The CM loop's and the servo's tails take the bench current through nb, because
  they need no tracking.

The reference has a zero-current state, so a start-up device pulls its PMOS gates down whenever
`en` is high and the reference carries no current. It works at a steady supply, which is how
the rgc starts on every change to wide mode; cal_wide powers up in narrow mode and raises `wide`
after the supply ramp, so every wide row that reads cal_wide shows this start.

You can read the tracking with `signoff sim signoff/stitia.toml rgc_track --corner
tt,slow,fast,fast_high_passives --at temp=-40,27,85 --schematic`. It prints gm R of the
replica, of A's pair and of the CG, with R the reference resistor at its nominal temperature.
On commit 4fbf254:

| corner | temp (C) | I_ref (uA) | gm R, replica | gm_A R | gm_CG R | gm_A R gm_CG R |
|---|---|---|---|---|---|---|
| tt | -40 / 27 / 85 | 1.86 / 2.12 / 2.24 | 1.13 / 1.07 / 1.03 | 63.0 / 60.2 / 58.1 | 21.4 / 20.2 / 19.2 | 1350 / 1218 / 1114 |
| slow | -40 / 27 / 85 | 1.57 / 1.78 / 1.89 | 1.11 / 1.06 / 1.02 | 58.9 / 57.0 / 55.7 | 20.8 / 19.6 / 18.6 | 1225 / 1117 / 1035 |
| fast | -40 / 27 / 85 | 2.28 / 2.60 / 2.76 | 1.14 / 1.07 / 1.02 | 66.9 / 63.3 / 60.6 | 21.9 / 20.7 / 19.6 | 1468 / 1310 / 1186 |
| fast_high_passives | -40 / 27 / 85 | 1.69 / 1.90 / 2.01 | 1.17 / 1.10 / 1.05 | 67.2 / 63.4 / 61.0 | 23.6 / 22.4 / 21.3 | 1586 / 1421 / 1299 |

With the resistor's own rise of 6.4 % from -40 to 85 C counted, the product moves by about
9 % over temperature and 11 % over process at 27 C, against 2.5 times for the fixed currents
of the first cut.

## The inputs' common-mode loop

A has no common-mode gain, so the inputs' common mode has a loop of its own. A 5-transistor
CMFB compares the inputs' average, sensed through 16 kOhm a side, with vcm. Its pair is W=120 um,
L=2 um (240 um2 a device) for an offset near 1 mV, because each mV of input level drives 2 uA
through the 500 Ohm source into the CG. Its output ncm, with 4.8 pF of MIM, is the loop's one
dominant pole.

The loop acts at the load chain's midpoint m, a differential ground whose level sets the CG
gates' common mode. An lvt NMOS (MDM) carries the chain's current less a fixed 10 uA, and its
gate sits below m by the drop across RG (about 30 kOhm). ncm steers that 10 uA between RG and m
through a pair (MGA, MGB), so it sets the drop anywhere from 0 to about 0.3 V. The corners need
about 0.05 V (fast, 85 C) to 0.16 V (slow, -40 C). This keeps m at a few kOhm at every corner,
bounds the gain from ncm onto m near 1, and leaves MDM its current whatever ncm does. MGB's gate
is on the CMFB mirror's diode, so ncm sits near that mirror's own level and the CMFB keeps its
offset small.

The stb_rgc_cm testbench breaks the loop between ncm and the steering pair's gate (the rgc's
ports ncm and ncm_gate, tied in stitia_wide), and kick_wide puts a 2 uA, 100 ns current pulse
into each input and reads the common-mode swings 25-30 us later. At tt, slow, fast and
fast_high_passives at -40, 27 and 85 C, from `.ci/run` on a clean clone of commit 6bc4438:

| figure | range over the 12 points | row |
|---|---|---|
| phase margin | 61.6 deg (slow, -40 C) to 80.1 deg | wide_input_cm_phase_margin, >= 45 deg |
| gain margin | 17.0 dB (fast, -40 C) or more | |
| loop gain at 1 kHz | 23.7 to 30.4 dB | |
| 0 dB crossing | 0.40 to 1.07 MHz | |
| virtual grounds' CM swing 25-30 us after the kick | 0 mV at every point | wide_cm_kick, <= 1 mV |
| input common mode | 0.4999 to 0.5009 V | wide_input_cm |

The crossing lies well below the poles of the CG gates (R2 with C') and of the inputs (Cwin),
which together add 15 to 40 deg of lag at 1 MHz, so the loop behaves as a one-pole loop. At the
corner crossings (`tclsh benches/crossings.tcl -benches stb_rgc_cm,kick_wide -record FILE` on
commit 4fbf254, before the bias cell's larger reference and the lvt steering pair) the margin
read 62.8 to 81.1 deg and the kick left no swing.

## Spread over mismatch

Over the 8 mismatch samples at tt, 27 C the wide Zt reads 3.84-3.94 kOhm (0.9 % rms). The
rgc_track bench prints each side's mirror gain, CG current, input common mode and Zt at 1 MHz
(`signoff sim signoff/stitia.toml rgc_track --corner tt --at temp=27 --samples 8 --schematic`,
commit 4fbf254), and the spread comes from two groups of devices:

- The CG mirrors (MDP and MOP, lvt W=4 L=1 units): their gain reads 1.28-1.35 over the samples.
  A fit of log Zt on commit 27bc07a gave it an exponent of 0.61.
- The CG's bias: the inputs' CMFB offset (input common mode -1.3 to +1.5 mV) and the input
  sinks' mismatch move the CG current over 38.7-45.5 uA. The same fit gave it an exponent of
  0.14.

The servo's trim carries 3.9-20.4 uA over the same samples, so it keeps range.

## The loop in wide mode

The TIA's loop keeps its narrow shape. Its main pole is the OTA's output node. In wide mode Cf_w
in series with Cin_w would load that node with only 6 pF, and the loop gain at its crossing
would rise by about 17 dB (review finding R21). A 30 pF and 175 Ohm series R-C from each output
to vss, switched at its vss plate, keeps the node loaded as in narrow. Above the band the
feedback factor is Cf_w/(Cf_w + Cin_w), 0.19, as in narrow.

Below the band the rgc drives each virtual ground from a high impedance (its mirror's and
sinks' output resistance), not from the 500 Ohm source, so the feedback factor rises toward 0.8
there (R25). The pole-zero pair that this puts between 2 and 10 MHz costs a few degrees at the
40 MHz crossing. The review proposed a 460 Ohm shunt from each virtual ground to flatten the
feedback factor. It is not used: in stb_wide it added 3 deg of margin, and in noise_wide it
added 16 uV rms. benches/stb_wide.sp writes the phase budget in its header.

## Pins and switches

`stitia_wide` has the pins of `stitia` and one more.

| pin | direction | description |
|---|---|---|
| wide | input | 1.8 V CMOS; high selects the wide mode. The calibration logic takes it through two flops and calibrates again after each change |

`mode_sw` holds every switch and its drivers. Each switch is an nfet_01v8 at L=0.15 whose
channel sits at 0.5 V or at vss, never in series with an output. Every capacitor plate behind
an off switch is tied to a defined level, so that each deck's operating point is found without
ngspice's transient fallback. The ties are long-channel devices (L=20).

| switch | on in | between | on resistance, tt |
|---|---|---|---|
| narrow input | narrow | input pins and virtual grounds | 3.8 Ohm |
| wide input | wide | input pins and rgc inputs | 17.6 Ohm |
| Cf | narrow | the extra 24 pF's virtual-ground plate | 17.6 Ohm |
| Cin | narrow | the extra 97 pF's vss plate | 12.8 Ohm |
| output R-C | wide | the 30 pF's (24 units) vss plate | 15.8 Ohm, read with its tie's current |
| Cf tie | wide | the extra 24 pF's plates (cfp to outp) | 975 Ohm |
| Cin tie | wide | the extra 97 pF's vss plate and vss | 210 kOhm at 0.5 V |
| output R-C tie | always | vdd and the 30 pF's vss plate | 1.28 MOhm at 0.5 V |

The narrow input switch costs 0.8 % of Zt at tt. In narrow mode the rgc's bias is off, its
mirror outputs and sinks are high impedance, and its virtual-ground sense resistors are opened,
so no rgc resistor stays across the virtual grounds. The on resistances are from
`signoff sim signoff/stitia.toml mode_sw --corner tt` on commit 27bc07a. The record
[narrow_switches.md](narrow_switches.md) shows what the switches cost the narrow testbenches.

## Changing mode

Change `wide` at any time. The logic synchronises it, restarts the calibration from code 32 in
the new mode at the third falling clock edge, and raises done again after seven more edges. Each
mode keeps its own DAC code register, and d[5:0] shows the code of the mode in use. The record
[mode_change.md](mode_change.md) shows a calibrated TIA changing mode both ways.

In cal_wide `wide` rises 7 us before the first decision, and the rgc's loops settle well inside
that: over the 2 us window after the wide calibration the output moves by 2.3 uV at most over
the 24 mismatch samples at tt, slow and fast (`.ci/run` on 6bc4438).

## Performance

The wide mode's rows are in the [datasheet](datasheet.md)'s table, from `.ci/run` on a clean
clone of commit 6bc4438. At tt, 27 C you get 3.878 kOhm, a -3 dB frequency of 10.5 MHz with
0.02 dB of peaking, 32.8 dB of rejection at three times that frequency, 8 % overshoot on a
step, 77 deg of phase margin, -73.9 dBc of IM3 for 50 uA tones at 30 and 59 MHz, 110 uV rms of
noise from 10 kHz to 10 MHz, and 4.63 mW. Over the corners every wide row is met except the
-3 dB frequency at fast:

- It reads 7.15 MHz at slow, 85 C and 16.2, 15.9 and 15.5 MHz at fast, -40, 27 and 85 C,
  against 7-15 MHz, and over the mismatch samples 7.47-16.45 MHz. The pair's centre frequency
  follows R and C, but its Q grows with gm_CG (1 + A) times the source's fixed 500 Ohm, so
  where R is low the response peaks slightly (0.62 dB at fast) and carries the -3 dB point out.
  signoff/pending holds both rows, and notes/failures.md the three attempts.
- The noise reaches 139.4 uV rms at fast_high_passives, 85 C, within its 140 uV.

## Not built yet

rgc and mode_sw are schematics: drawing them is the next step, and with it `stitia` becomes the
two-mode TIA and every narrow row runs again with the switches in place (review finding R24).
The narrow input switch then sits in series with the 500 Ohm source. The Verilog-A model covers
narrow mode only.
