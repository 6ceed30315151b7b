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
       +--[wide]--> rgc input ----> native CG ----> mirror x1.24 -+    Rf 2 kOhm
                    Cwin 50 pF      gate from A      (to vgn:       Cf_w 7.6 pF (+24 pF in narrow)
                    8.6 kOhm to vss Cpfb from the    crossed)       Cin_w 33 pF, Rin_w 200 Ohm
                    CM loop to vcm  other side's h   10 kOhm sinks  (+97 pF in narrow)
                                                     and a servo    outputs: 30 pF + 175 Ohm (wide)
```

The poles of the response come from two places:

- The rgc gives the complex pair (10 MHz, Q near 1). Each input is the source of a native NMOS
  common-gate device (CG). A boosting amplifier A, a PMOS differential pair on the two inputs,
  drives the CG gates from a tap of its resistive loads (A_L near 13), so the input impedance is
  1/(gm (1 + A_L)), about 90 Ohm. The capacitor C' across the CG's gate and source and the input
  capacitor Cwin make the input inductive, as in eq. 4.3 of the thesis. Cpfb (2 pF) runs from
  each input to the other side's high-gain node h (A_H near 17): that node moves in phase with
  the input, so Cpfb is positive feedback. It lowers the input's net capacitance near the band
  edge and raises the pair's Q to Butterworth. Cwin - Cpfb (A_H - 1) stays above 15 pF, so the
  positive feedback never runs away.
- The TIA gives the real pole, Rf Cf_w, near 10 MHz.

The CG's drain current is mirrored into the virtual grounds with a gain of about 1.24. That
restores the in-band current lost in the input impedance and the input switch, so Zt stays at
4 kOhm. The mirror of the inp side drives vgn, so a current drawn from inp gives the same output
sign in both modes.

The CG's bias current (about 45 uA a side at tt) is sunk at each input by an 8.6 kOhm resistor. The
mirrored bias is removed at the virtual grounds by a 10.2 kOhm resistor a side (90 % of it) and
an NMOS trim that a slow servo sets, so that the virtual grounds' common mode stays at vcm.
Resistors are used for both sinks because they make less noise than NMOS current sinks.

The inputs' common mode has a loop of its own. A 5-transistor CMFB compares the inputs' average
with vcm and bypasses part of A's tail current. What the pair gives beyond its load sinks flows
into an NMOS diode at the midpoint of A's load chain, a differential ground, which sets the level
of the CG gates at a few kOhm. The CMFB's 5 pF output node is the loop's one dominant pole.

## The loop in wide mode

The TIA's loop keeps its narrow shape. Its main pole is the OTA's output node. In wide mode Cf_w
in series with Cin_w would load that node with only 6 pF, and the loop gain at its crossing
would rise by about 17 dB (review finding R21). A 30 pF and 175 Ohm series R-C from each output
to vss, switched at its vss plate, keeps the node loaded as in narrow. Above the band the
feedback factor is Cf_w/(Cf_w + Cin_w), 0.19, as in narrow.

Below the band the rgc drives each virtual ground from about 8 kOhm (its mirror's output
resistance in parallel with the 10 kOhm DC sink), not from the 500 Ohm source, so the feedback
factor rises toward 0.8 there (R25). The pole-zero pair that this puts between 2 and 10 MHz costs
a few degrees at the 40 MHz crossing. The review proposed a 460 Ohm shunt from each virtual
ground to flatten the feedback factor. It is not used: in stb_wide it added 3 deg of margin, and
in noise_wide it added 16 uV rms and raised the OTA's in-band noise gain from about 1 to 5.
benches/stb_wide.sp writes the phase budget in its header.

## Pins and switches

`stitia_wide` has the pins of `stitia` and one more.

| pin | direction | description |
|---|---|---|
| wide | input | 1.8 V CMOS; high selects the wide mode. The calibration logic takes it through two flops and calibrates again after each change |

`mode_sw` holds every switch and its drivers. Each switch is an nfet_01v8 at L=0.15 whose
channel sits at 0.5 V or at vss, never in series with an output.

| switch | on in | between | on resistance, tt |
|---|---|---|---|
| narrow input | narrow | input pins and virtual grounds | 17.6 Ohm |
| wide input | wide | input pins and rgc inputs | 17.6 Ohm |
| Cf | narrow | the extra 24 pF's virtual-ground plate | 17.6 Ohm |
| Cin | narrow | the extra 97 pF's vss plate | 12.8 Ohm |
| output R-C | wide | the 20 pF's vss plate | 15.0 Ohm |

The on resistances are from the mode_sw bench at tt (`signoff sim signoff/stitia.toml mode_sw
--corner tt` on commit 177f0c2).

## Changing mode

Change `wide` at any time. The logic synchronises it, restarts the calibration from code 32 in
the new mode at the third falling clock edge, and raises done again after seven more edges. Each
mode keeps its own DAC code register, and d[5:0] shows the code of the mode in use. The record
[mode_change.md](mode_change.md) shows a calibrated TIA changing mode both ways.

## Performance

The wide mode's rows are in the [datasheet](datasheet.md)'s table, from `.ci/run` on a clean
clone of commit 24d5264. At tt, 27 C you get 3.96 kOhm, a -3 dB frequency of 10.6 MHz with
0.33 dB of peaking, 34.3 dB of rejection at three times that frequency, 11 % overshoot on a
step, 77 deg of phase margin, -80.9 dBc of IM3 for 50 uA tones at 30 and 59 MHz, 131 uV rms of
noise from 10 kHz to 10 MHz, and 4.50 mW. Every wide row is met at tt, 27 C.

Over the corners you should expect two shortfalls, which signoff/pending lists:

- The -3 dB frequency spreads from 6.7 MHz (fast_high_passives, 85 C) to 17.0 MHz (fast,
  -40 C) against 7-15 MHz. The complex pair follows gm (1 + A) of devices at fixed currents,
  and the CG's current is set by a resistor that grows hot, so the pair moves with temperature
  more than the passives alone would move it. The rejection is read at three times the measured
  frequency and stays at 30 dB or more, so the order of the filter holds.
- The noise reaches 142-144 uV rms hot at slow and fast_high_passives against 140 uV. About
  84 uV of it comes from the rgc, most from its boosting pair, and 43-49 uV from the source.

## Not built yet

rgc and mode_sw are schematics: drawing them is the next step, and with it `stitia` becomes the
two-mode TIA and every narrow row runs again with the switches in place (review finding R24).
The narrow input switch then sits in series with the 500 Ohm source. The Verilog-A model covers
narrow mode only.
