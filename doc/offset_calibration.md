# stitia: offset comparator and power-up calibration (datasheet)

Blocks: `offset_dac` (xschem/offset_dac.sch, layout/offset_dac.tcl), `offset_comp`
(xschem/offset_comp.sch, layout/offset_comp.tcl), `stitia_cal` (rtl/stitia_cal.sv). Benches:
`dac` (benches/dac.sp), `comp` (benches/comp.sp, the comparator alone) and `cal` (benches/cal.sp,
the whole TIA with the logic in Icarus). Most figures of the sections below are from the
schematics of the first landing (estimated wire loads, junction areas), in ngspice with the
kit's models, and name the command that made them. The layout sections and the section "With
every block drawn" give the figures of the current design, every block extracted.

## Function

At power-up, after the supply and the 10 uA bias current have settled and reset is released,
`stitia_cal` runs a 6-bit successive approximation on the offset DAC (`offset_dac`) from code
32. `offset_comp` senses V(outp)-V(outn) at the TIA output: it evaluates on each rising edge of
the 1 MHz clock, and the logic takes its decision on the falling edge and sets the next trial
bit, which leaves the DAC and the TIA 500 ns (7.8 Rf Cf) to settle before the next evaluation.
After bit 0 the code holds, `cmp_en` falls (the comparator then draws no bias current) and
`done` rises.

## offset_dac

Ports: `vdd vss vgp vgn d5 d4 d3 d2 d1 d0 ndac pdac`. Bit k steers 2^k units of 0.40 uA, mirrored
from pdac, into vgn when dk is high and into vgp when it is low. Full scale is 63 units
(25.2 uA), split between the two virtual grounds, and two matched sinks on ndac take 12.6 uA
each, so the net common-mode current stays near zero. Raising the code adds current into vgn,
which raises V(outp)-V(outn) by Rf times the difference:

    Vod = Rf (I_vgn - I_vgp) = 2 kOhm x (2 code - 63) x 0.40 uA

This gives an LSB of 1.6 mV, +-50.4 mV at codes 63 and 0, and +0.8 mV at code 32. The DAC draws
25 uA from vdd through its units and 10 uA through the pdac diode, and its inverters draw none
when static. A unit (W=2 L=14, 28 um2) has a sigma
of about 0.8%, so the 31 to 32 step has a sigma of about 6% of an LSB.

The DAC holds the diodes of its own mirrors, and the bias cell feeds them: 10 uA drawn from pdac
into a diode of 24 units (10 uA / 24 a unit), and about 10 uA pushed into ndac, a diode W=5 L=8 that
each sink (W=6.3 L=8) copies by 6.3/5. The diodes sit with the devices that copy them, so the
units and the sinks match their references as drawn.

Every unit copies the one gate line, pdac, so the noise of its reference (the bias cell's MREF
and MPDF, and the pdac diode) moves all 63 units together. At code 32 it splits 32 to 31 between
the virtual grounds and cancels in the differential output. Toward the ends of the code it lands
more and more on one side, in the ratio |2 code - 63|/63, and at codes 0 and 63 all of it goes
into one virtual ground. MREF and MPDF are therefore W=16 L=8 (128 um2 each, gm/I 8.6-11.5/V),
large for their flicker noise and long for a low gm/I, with W/L = 2 so that MPDF keeps 0.10 V
over its Vdsat at slow, -40 C, where pdac sits at 0.24 V. MPBF, which feeds pb from the same
gate, is W=16.2 L=8, 1.25% over MREF, so that pb holds 10.17 uA at fast, 85 C. A filter on the
gate line was not used, because a corner at 10 kHz on the units' 21 pF of gate needs a 16 us
time constant, and every calibration starts within a few microseconds of the supply ramp.

The noise_ends testbench runs the noise testbench's .noise at codes 0 and 63, and
benches/noise_ends.tcl prints the worse total with the groups and devices that make it:

| place | code 0 (uV rms) | code 63 (uV rms) | code 32 (uV rms) | density at 10 kHz, code 0 (nV/rtHz) |
|---|---|---|---|---|
| tt, 27 C | 45.56 | 45.56 | 43.34 | 53.2 |
| fast_high_passives, 85 C | 57.50 | 57.50 | 55.25 | 68.5 |

At fast_high_passives, 85 C the bias group gives 14.99 uV at code 0 against 0.24 uV at code 32,
and MREF and MPDF about 10 uV each, mostly their thermal noise. The figures come from
`signoff sim signoff/stitia.toml noise_ends` and `signoff sim signoff/stitia.toml noise` on
commit 1dc4f6f.

### Layout

offset_dac (layout/offset_dac.tcl) is one array of 7 by 21 units (W=2 L=14): 63 bit units and
the 24 pdac diode units in a 5 by 19 core, ringed by dummies. Bit 0 sits at the centre, and every
other unit has its point-symmetric twin in the same bit, so each bit's centroid and the diode's
is the array's centre. The map is a table at the top of the script (a digit is a bit, D the
diode, - a dummy). Dummies have gate, source and drain on vdd. The sinks MKP and MKN sit with the
diode MND in one row (dummy, MKP, MND, MKN, dummy), mirrored about the cell's axis; each sink
stays one W=6.3 finger, because two W=3.15 fingers sink 6.5% less in the kit's models
(notes/failures.md). The switches and the inverters that buffer d[5:0] form six equal slices
under the array, and vgp and vgn run as two rails of equal length that leave on opposite edges.

bias (layout/bias.tcl) has MPB between MNBF and MCMP on pb, MNB between two dummies, and MREF
beside MPDF between dummies on ibias. MPBF is 1.25% wider than MREF, so it stands in a row of its
own beside them, its gate joined to theirs on metal2. MNDF's 25 units sit in a 3 by 9 core inside
a ring of dummies.

The dac testbench steps codes 0 to 63 in one transient (one code a microsecond, 1 ns edges
through 50 Ohm) into two 2 kOhm kit resistors (Rf's device) to a 0.5 V node. A current into vgp
lifts V(vgp) there and lowers V(outp) in the TIA, so the testbench reads the output offset as
V(vgn) - V(vgp), 20 ns before each step. benches/dac_dnl.tcl takes the end-point LSB (signed,
positive when a higher code raises V(outp)-V(outn)), DNL and INL against that line, and the
net common-mode current at code 32. On the drawn cells at tt it reads an LSB of 1.659 mV, a span
of 104.5 mV, 0.83 mV at code 32, DNL and INL under 0.001 LSB and -0.26 uA of common-mode current
(`signoff sim signoff/stitia.toml dac` on commit 1dc4f6f, nominal devices). Its idac_ua (36.0 uA)
holds the pdac diode's 10 uA, which the DAC cell draws. The span reads 112.8 mV at slow and
93.4 mV at fast, where Rf is low, and DNL stays under 0.0021 LSB at every corner.

## offset_comp

Ports: `vdd vss inp inn clk en cmp ncmp`. cmp = 1 when V(inp) > V(inn) at the rising edge of
clk; the decision holds until the next rising edge. inp, inn are the TIA's outp, outn (0.5 V
common mode).

| stage | devices | why |
|---|---|---|
| input buffers | clk and en each through an inverter; clk AND en by a NOR of the inverted pair | clk and en arrive through 50 Ohm with 1 ns edges; with en low the latch clock stays low (reset) |
| own bias leg | ncmp into an nfet W=4 L=1 whose gate is ncmp and whose drain goes through the en switch; an lvt pass switch to the mirrors' gate line, pulled to vss when en is low | 10 uA from the bias cell (its contract); nothing on the shared nb/pb lines; the switch's drop does not move the gate, so it works at 1.62 V, -40 C |
| preamplifier | pfet_01v8_lvt pair W=320 L=1 (32 fingers, bulk on vdd), 40 uA tail (4 x the W=8 L=1 unit), res_high_po loads 1.41 x 140 (about 32 kOhm) | offset (the pair's area), headroom at 0.5 V input CM (lvt), gain about 9, isolation of the latch's kickback |
| StrongARM latch | nfet_01v8_lvt inputs W=8 L=1, cross-coupled W=2 L=0.3, four reset PMOS, tail switch | latch offset divided by the preamp gain; lvt for overdrive at a 0.6-0.67 V input CM |
| buffers, SR latch, output | an equal inverter on each latch output (trip near 0.5 V), NOR SR latch, output inverter, a dummy inverter on q | the held state never loads the latch (see notes/failures.md), so no hysteresis |

Figures of `comp` (a differential ramp from -10 to +10 mV and back at 0.5 mV a clock period,
0.5 V CM, 500 Ohm a side; nominal devices). Command:
`signoff sim signoff/stitia.toml comp --corner tt,slow,fast -j 2 --samples 0`

| figure | tt (1.8 V, 27 C) | slow (1.62 V, -40 C) | fast (1.98 V, 85 C) |
|---|---|---|---|
| trip-point offset, mV | 0.00 | 0.00 | 0.00 |
| hysteresis, mV (the ramp step is 0.5 mV) | 0.50 | 0.50 | 0.50 |
| decision time, clk edge to cmp, 0.25 mV past the trip, ns | 3.2 | 4.4 | 2.9 |
| kickback at the inputs through 500 Ohm, mV | 0.08 | 0.05 | 0.09 |
| preamp gain | 8.9 | 10.4 | 7.7 |
| preamp output CM, V | 0.64 | 0.67 | 0.60 |
| supply current on (with the 10 uA ncmp leg), uA | 59.1 | 56.2 | 61.8 |
| supply current off (en low, clock running), uA | 0.026 | 0.014 | 0.65 |
| input-referred noise of the preamp, estimate from .noise, uV rms | 75 | 57 | 96 |

The current off is the clock input inverter's switching and, at fast and 85 C, the leakage of
the minimum-length logic; no bias current flows. The noise figure is an estimate: ngspice's
devices are silent in transient, so the deck runs .noise on a second comparator held in its
reset phase (en high, clk low), integrates the preamp's differential output noise from 1 kHz to
10 GHz (its own pole limits it) and divides by its gain at 1 kHz; the latch's noise, divided by
that gain, is not in it. Even at 75 uV rms it is a twentieth of the DAC's 1.6 mV step.

Offset under mismatch (8 fixed-seed samples a corner):
`signoff sim signoff/stitia.toml comp --corner tt --samples 8 -j 2` and
`signoff sim signoff/stitia.toml comp --corner slow,fast --samples 8 -j 2`

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt, mV | -0.50 | -0.50 | +0.50 | +1.50 | +0.25 | 0.00 | 0.00 | -0.50 |
| slow, mV | -0.50 | -0.50 | +0.50 | +1.50 | +0.50 | 0.00 | 0.00 | -0.50 |
| fast, mV | -0.50 | -0.50 | +0.50 | +1.50 | 0.00 | 0.00 | 0.00 | -0.50 |

At tt: mean +0.09 mV, sigma 0.68 mV, so 3 sigma about 2.0 mV against the 3 mV budget
(architecture.md section 3). The trip point is read to 0.25 mV (the mean of the two ramp
directions, each stepping 0.5 mV a decision), and eight samples estimate sigma to about +-25%.
The draws follow each device's place in the netlist, so the cal bench's samples below are other
draws of the comparator than these.

Input load on the TIA outputs: 0.34 pF differential with en high (0.67 pF a side for a
differential signal) and 0.24 pF with en low, from a scratch .ac run of the comparator at tt
(the comp deck's circuit with en held, 500 Ohm a side; not kept as a bench). The TIA's output
node carries Cf in series with Cin (25.7 pF) and the 1 pF next stage.

### Comparator layout

offset_comp (layout/offset_comp.tcl) is mirrored about one vertical axis, so that kickback
reaches both preamp outputs and both inputs alike. The preamp pair is two rows of 36 fingers
(W=10 L=1), A B B A over B A A B in segments of 8, with two dummy fingers at each end tied to the
tail. The loads are one array of ten 35 um segments, dummy, B A A B A B B A, dummy, four in
series a load, so both share one centroid and xa and xb both land on outer segments. The joints
between segments add head resistance, which raises the preamp's output CM by about 2.6% against
the schematic's single 140 um resistor. Where the pair has the least voltage across it (ff,
1.98 V, high passives, 85 C), that costs a tenth of the preamp's gain. There xa sits at 0.813 V
drawn against 0.792 V on the schematic, below a tail at 0.966 V, and the gain reads 6.50 against
7.25 (doc/crossings.md, and `signoff sim signoff/stitia.toml comp --corner fast_high_passives
--at temp=85 --schematic` on commit f83b55a). The StrongARM and the SR latch mirror their a side onto
the b side, with the tail switch on the axis; the clock and enable gating and the ncmp leg stand
in a column on the left. Extracted, xa and xb carry 68.1 and 67.8 fF and the latch's oa and ob
12.00 and 11.95 fF.

Figures of `comp` on the extracted cell at tt (`signoff sim signoff/stitia.toml comp --corner tt`
on commit 6bc97d6, nominal devices): offset 0.00 mV and hysteresis 0.50 mV (the ramp's step),
kickback 0.20 mV, decision 3.96 ns, preamp gain 9.1, 59.2 uA on and 0.043 uA off. At fast the
extracted comparator reads an offset of -0.15 mV and about 0.4 mV of hysteresis on a 0.1 mV ramp
(a scratch copy of the deck, not kept), against -0.10 and 0.1 mV on the schematic: the previous
decision biases the next one slightly, most likely through the SR latch's coupling into oa and
ob. It is small against the 10 mV of offset_after_cal and is not mended.

### Noise estimate on the drawn cell

The noise estimate reads about a quarter lower on the drawn cell than on the schematic, at every
corner (`signoff sim signoff/stitia.toml comp --corner tt` and `--corner slow,fast -j 2`, each
with and without `--schematic`, on commit 38e5420, nominal devices):

| figure | tt (1.8 V, 27 C) | slow (1.62 V, -40 C) | fast (1.98 V, 85 C) |
|---|---|---|---|
| noise estimate, schematic, uV rms | 77.3 | 57.8 | 98.4 |
| noise estimate, drawn, uV rms | 58.7 | 44.9 | 73.2 |
| preamp gain at 1 kHz, schematic / drawn | 8.93 / 9.10 | 10.43 / 10.62 | 7.73 / 7.87 |
| decision time, schematic / drawn, ns | 3.17 / 3.96 | 4.40 / 5.58 | 2.83 / 3.68 |

The schematic figures sit slightly above those of the first landing (75, 57 and 96 uV in the
table above). The cause of the fall is the wiring capacitance on the preamplifier's outputs.
Extracted, xa and xb carry 68 fF each, 25 fF of it to tail and 21 fF to the pair's own gate line
(inp or inn), where the schematic has only the devices' capacitance. The estimate integrates the
preamp's differential output noise up to 10 GHz, where only the preamp's own pole limits it, so
the total behaves like kT/C noise and falls as that capacitance grows. A noise-only scratch copy
of the tt deck (not kept) shows it:

| netlist | preamp -3 dB frequency, MHz | noise estimate, uV rms |
|---|---|---|
| schematic | 59.6 | 77.3 |
| schematic with 68 fF from xa and from xb to ground | 35.7 | 59.9 |
| drawn | 34.5 | 58.7 |
| drawn without the 23 wiring capacitors on xa and xb | 58.2 | 76.4 |

The bench is not in error. It reads xa and xb, which are the input pair's drains in both
netlists, and the devices match: the pair's 32 fingers (W=10 L=1), the tail's four W=8 units and
the latch's input devices have the schematic's sizes and junction areas. Only the loads differ
in form, four 35 um segments (res_high_po_1p41) each against one 140 um resistor, and their
head resistance raises the gain by 2%. The drawn figure is the better estimate, because the
latch samples xa and xb after the wiring has filtered their noise. The decision also takes about
a quarter longer on the drawn cell, which the same wiring and that of the latch's nodes would
explain; the two were not separated.

## stitia_cal

Ports: `clk rst_n cmp -> d[5:0] cmp_en done`. Reset (rst_n low, asynchronous): d = 32,
cmp_en = 0, done = 0. Sequence after rst_n rises, in either clock phase:

| falling edge | action |
|---|---|
| 1 | cmp_en rises; cmp ignored (the comparator was off at the rising edge before) |
| 2 to 7 | decision on bits 5 to 0: cmp = 1 clears the trial bit (the output is above zero; a higher code raises V(outp)-V(outn)), else keeps it; the next lower bit becomes the trial |
| after 7 | code held, cmp_en low, done high |

Only the cmp_en flop changes at the first falling edge after reset, so a release inside that
edge's recovery window arms the SAR at that edge or the next, never half-way. The result is
the largest code whose output is at or below zero, so the residual is within one LSB (1.6 mV)
plus the comparator's offset.

Test: `tclsh tests/run.tcl cal_reset_phase` (tests/cal_reset_phase_tb.sv in Icarus: releases
in both clock phases, cmp unknown until cmp_en has been high through a rising edge, known
offsets of -20, +13, -60 and +60 mV, codes 44, 23, 63 and 0, no unknown output after reset):
45 passed, 0 failed. A copy that decides at the first edge, and one with the decision's sign
swapped, were each run against it and failed (21 and 33 passed, 24 and 12 failed).

### Logic testbench and timing

The `logic` bench (benches/logic.tcl) runs tests/cal_logic_tb.sv in Icarus around a behavioural
TIA and comparator, whose offset, LSB, comparator offset and noise are parameters with fixed
seeds. It sweeps the TIA's offset past both ends of the DAC (so codes 0 and 63 are reached),
releases and asserts reset in either clock phase and during a calibration, stops and restarts
the clock, and compares every falling edge with a reference model. It prints `failures` and
`unknown_outputs` (rows logic_bench and logic_reset). In `.ci/run` on commit 01e1e86 both read
0, over three runs of 258 cases each (nominal, slow and fast parameter sets).

The stock OpenROAD flow (flow/config.mk, sky130hd) places and routes stitia_cal with CORNERS =
slow fast and a 0.2 ns hold margin, because the flow repairs one corner unless told otherwise.
flow/sta.tcl then times the routed block with its parasitics at each Liberty corner alone, with
a 5% derate:

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| ss_n40C_1v60 | 96.25 | 1.46 |
| ss_100C_1v60 | 96.81 | 1.47 |
| ff_n40C_1v95 | 98.45 | 0.169 |
| ff_100C_1v95 | 98.56 | 0.196 |

The routed block has no routing, DRC, antenna, slew, capacitance or fanout violation. The
figures are from the flow bench's log in `.ci/run` on commit 01e1e86.

![routed stitia_cal](figures/stitia_cal_layout.png)

## The cal bench: the whole TIA

Supply, ibias and vcm ramp together over 2 us; the 1 MHz clock starts at 3.5 us; reset holds
code 32 until 9.3 us; the SAR runs from 10 to 16 us; then a 10 uA differential current step at
19 us. All analog blocks are transistors (ota, cmfb_dda, bias, offset_dac, offset_comp) with
the kit's Rf, Cf, Cin, Rin; the logic is rtl/stitia_cal.sv in Icarus through d_cosim.

The clock enters the IP's clk pin through 50 Ohm with 1 ns edges, and the logic reads the same
node through an adc bridge. rst_n falls at 10 ns, because the model's asynchronous reset acts on
an edge, and is released at 9.3 us while clk is low. The logic's outputs enter through dac
bridges (1 ns edges) and 50 Ohm, and cmp returns through an adc bridge at vdd/2. The next stage
is 10 kOhm to 0.5 V and 1 pF a side.

| figure | how it is read |
|---|---|
| offset_before_mv | largest magnitude of V(outp)-V(outn) from 7 to 9 us, code 32 |
| offset_after_mv | largest magnitude of V(outp)-V(outn) from 16.5 to 18.5 us, comparator off |
| code | the d pins at 18.5 us |
| zt_kohm | the step in mean V(outp)-V(outn) from 18-18.9 us to 21.5-22.5 us, over 10 uA |
| vocm_v, power_mw | means from 17 to 18.5 us; power is vdd times (I(vdd) + ibias) |

The step draws its current out of inp and into inn, so zt_kohm is positive for a working TIA.
The run fails when done is not high or cmp_en not low at 18.5 us, or when a measure fails. The
deck also writes cal_wave.txt (V(outp)-V(outn), the code and cmp_en on a 2 ns grid) for the
figure below.
Command (every row's corners and samples, as CI runs it):
`make rtl netlists && signoff sim signoff/stitia.toml cal -j 2`

Mismatch rows: 8 fixed-seed samples at each corner; transimpedance at -40, 27 and 85 C with
nominal devices. Run on the schematics of all blocks as committed at 19:45 UTC on 21 December
2026 (after the OTA's and cmfb_dda's revisions of that hour).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| offset_before_mv, samples (code 32, largest over 2 us) | 1.34 to 7.59 | 1.12 to 6.64 | 0.97 to 7.70 | printed |
| offset_after_mv, samples | 0.16 to 2.02 | 0.19 to 3.17 | 0.57 to 2.08 | 10 |
| code, samples | 28 to 37 | 29 to 36 | 28 to 37 | |
| offset_after_mv, nominal devices (code 31) | 0.81 | 0.85 | 0.73 | |
| zt_kohm at -40 / 27 / 85 C | 3.889 / 3.981 / 4.075 | 4.389 / 4.496 / 4.614 | 3.349 / 3.424 / 3.486 | 3.8-4.2 (tt), 3.2-4.9 |
| vocm_v, nominal | 0.509 | 0.527 | 0.501 | |
| power_mw, nominal (comparator off) | 3.60 | 2.86 | 4.32 | 5 (tt) |

The residual after calibration is the comparator's offset plus up to one LSB (1.6 mV at tt,
about 1.75 mV at slow, -40 C, where Rf is about 10% higher). The worst sample, 3.17 mV at
slow, started from 2.30 mV at code 32 and ended at code 29: the SAR kept code 29 (about
-3.0 mV) and refused code 30 (about -1.2 mV), so the comparator's own offset in that sample lies
between -1.2 and -3.0 mV, that is 1.8 to 4.4 sigma of the comparator bench's estimate above.
Neither the comparator's offset in the cal samples nor the DAC's DNL at slow were printed
separately.

The measurements of the deck (largest |V(outp)-V(outn)| over 2 us windows, the code from the d
pins, Zt from the settled step, power from the supply current) have known-answer tests on a
synthetic circuit: `tclsh tests/run.tcl cal_meas` (peaks of unequal size in both orders, a run
that never finishes and a run cut short must fail).

## With every block drawn

The cal testbench run by `signoff run signoff/stitia.toml --release` on a clean clone of commit
6bc97d6: every block (ota, cmfb_dda, bias, offset_dac, offset_comp) extracted from its layout.
8 fixed-seed samples at each corner, at its own temperature (tt 27 C, slow -40 C, fast 85 C).
Each extracted DAC unit and comparator finger draws its own mismatch, where the schematic gave
one draw to all the units of a device, so these samples are other draws than the earlier runs'.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| offset_before_mv, samples | 0.00 to 6.81 | 0.14 to 6.66 | 0.32 to 6.90 | printed |
| offset_after_mv, samples | 0.00 to 2.81 | 0.12 to 2.67 | 0.05 to 1.86 | 10 |
| code, samples | 27 to 36 | 28 to 36 | 26 to 36 | |
| zt_kohm at -40 / 27 / 85 C | 3.889 / 3.981 / 4.076 | 4.389 / 4.496 / 4.615 | 3.349 / 3.423 / 3.484 | 3.8-4.2 (tt), 3.2-4.9 |
| vocm_v at -40 / 27 / 85 C | 0.507 / 0.495 / 0.485 | 0.511 / 0.499 / 0.488 | 0.506 / 0.495 / 0.487 | 0.45-0.55 |
| power_mw (comparator off) | 3.61 | | | 5 (tt) |

![cal run](figures/cal_transient.png)

The figure shows tt, 27 C, mismatch sample 2 (0.24 mV before, code 31, 1.48 mV after), with
V(outp)-V(outn) in mV on top and the code and cmp_en below. The first decision, at code 32,
found the output above zero, so the search ends one LSB below, within an LSB of zero. It comes
from the cal_wave.txt of `signoff sim signoff/stitia.toml cal --corner tt --samples 2 --at
temp=27` on commit 38e5420 (the same figures as in `make datasheet` on commit 6bc97d6), and is
drawn by `tclsh figures/cal_plot.tcl cal_wave.txt OUT.png caption`. The dashed line marks the
10 uA differential step at 19 us, and the shaded bands are the two windows whose means give
zt_kohm (3.992 kOhm in this sample). The script reads the step and the windows from
benches/cal.sp.

## Not done

- The comparator's noise is an estimate from .noise of the preamp alone (above); the latch's
  noise and the decision's dither near the trip point are not simulated.
- Kickback is shown through 500 Ohm; the TIA's own output impedance at the clock's harmonics is
  lower in band and higher above its loop's crossing.
