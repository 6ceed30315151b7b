# Design failures met, with cause and fix

Each entry: what failed (bench, corner), the cause found, the fix. Newest last within each block.

## bias, offset_dac and the noise bench

- **pdac headroom at slow (bias, first sizing).** The DAC's unit source first sized W=2 L=14 put
  pdac at 0.22 V at ss, 1.62 V, -40 C, leaving the NMOS that feeds the pdac diode (MPDF) 0.22 V
  against its 0.11 V Vdsat. Kept (still saturated), and the feeder made the only device between
  pdac and vss; a longer unit would lose it. Seen in a plain ngspice sizing run, not a bench.
- **DAC unit 2% low (dac, tt).** With the pdac diode at 25 units the LSB read 1.571 mV and the span
  +-49.5 mV: MPDF runs at Vds 0.51 V against MREF's 0.72 V and sinks about 2% less. Fix: the pdac
  diode is 24 units (10 uA / 24), so the unit is 0.41 uA; the LSB now reads 1.635 mV at tt.
- **Integrated noise 2% low (rnoise, tt).** The first sweep, dec 50 from 10 kHz, ends at its last
  whole point, 2.40 MHz, not 2.5 MHz: an ideal 2 kOhm read 0.979 of 4kTR. Caught by the
  known-answer deck. Fix: linear sweep, 1000 points, 10 kHz to 2.5 MHz, in both decks; the ratios
  now read 1.000 at tt, slow and fast.
- **Noise bench stopped at -40 C (noise, tt).** Its operating-point check asked for the output CM
  within 50 mV of 0.5 V; the CM loop leaves 0.55 V at -40 C, so a good operating point was
  refused. Fix: output CM within 150 mV, virtual grounds within 100 mV, |vod| < 200 mV and supply
  current 0.5-5 mA: still far from any unsettled or railed state.
- **noise over its limit (noise, every corner at 27 and 85 C).** 71.1 uV at tt, 84.4 uV at tt 85 C,
  88.2 uV at slow 85 C. Cause: ota_s1 makes 66 uV of the 71 at tt, mostly its two Rc resistors
  (40.7 uV each at tt), then its input pair (18 uV each); the source (22.5), Rf (11.3), Rin (2.7),
  DAC (8.0) and bias (0.6) are near their budgets. Fix belongs to ota_s1 (its Rc noise reaches the
  output); not made here.
- **DAC noise 8 uV against its 5 uV budget (noise, tt).** The two 12.8 uA sinks give 4.7 uV each
  (kit thermal noise above 4kT (2/3) gm, plus flicker) and the unit sources 4.5 uV together.
  Not fixed yet: a push-pull DAC (each bit steers a 0.2 uA source and a 0.2 uA sink in opposite
  directions) halves the current and the noise power, at twice the devices.
- **Noise over 70 uV at the ends of the DAC's code (noise_ends, fast_high_passives, 85 C).**
  With the DAC static at code 0 or 63 the total read 70.42 uV (181 nV/rtHz at 10 kHz, against
  55.26 uV and 61 nV/rtHz at code 32), and 59.69 uV at tt, 27 C. The noise bench ran code 32
  alone, where the 63 units' shared gate reference splits 32 to 31 between the virtual grounds
  and cancels. Cause: the bias cell's MREF and MPDF (W=4 L=1) gave 31.7 and 29.3 uV at code 0,
  mostly flicker, and the excess over code 32 followed |2 code - 63|/63. Fix: MREF and MPDF
  W=16 L=8 and MPBF W=16.2 L=8; the ends now read 57.50 uV at worst and code 32 55.25 uV, and
  row noise_dac_ends holds both ends at every corner and temperature. Options not kept, from
  scratch runs at code 0: W=16 L=4 (58.83 uV); W=8 L=8 (57.09 uV, but MPDF's Vdsat of 0.20 V
  against 0.24 V of pdac at slow, -40 C); an exact copy for MPBF at L=8 (pb 10.04 against
  10.17 uA at fast, 85 C, code 32 up to 55.35 uV); an RC on the units' gate line, which needs
  16 us for a 10 kHz corner.

## offset_comp, stitia_cal and the cal bench

- **Hysteresis 3.5 mV and 1 mV offset with no mismatch (comp, tt).** The first comparator drove
  a NAND SR latch straight from the StrongARM outputs. The held state sets the gate capacitance
  that each output sees (one NAND's series NMOS has a channel, the other's does not), so each
  decision leans toward the previous one. In mismatch samples the decisions near the trip point
  were not monotonic (1, 0, 0, 1 on a rising ramp), and hysteresis read -3.5 to +2.5 mV. Fix: an
  equal inverter on each StrongARM output, then a NOR SR latch behind them, with a dummy inverter
  so q and qb are loaded alike. Hysteresis now reads one ramp step (0.5 mV), offset 0.00 mV.
- **Offset sigma 1.7 to 2.4 mV (comp, tt, mismatch run).** Preamp pair pfet_01v8_lvt W=24 L=2
  (gain 4.8), then W=80 L=1 (gain 8.8): 12 samples gave offsets from -2.75 to +3.25 mV. Cause:
  the kit's lvt pfet Vth mismatch on a 48-80 um2 pair; a diagnostic run (preamp output against
  input) showed the pair's share larger than the latch's. Fix: W=320 L=1 (320 um2) and the
  latch inputs W=8 L=1: 8 samples from -1.5 to +1.0 mV, sigma about 0.8 mV. Cost: about 0.8 pF
  more a side on the TIA outputs (.ac of the comparator, tt). The preamp gain stays near 8.6: at
  20 uA the lvt pfet reaches gm/Id of about 12 only.
- **cal bench's measures (cal, tt, first run).** Four slips of ngspice's control language, each
  made the run fail or read wrong: max(a, b) is not built in (ngspice warns of a two-argument
  user function); '>' inside let is an output redirect (it wrote a file named "vh)"); a vector
  named code is refused; {vdd} inside .control is not the parameter but the vector v(vdd), which
  starts at 0 in a ramped run. Fixes: (a + b + |a - b|)/2, gt, ncode, and the logic threshold
  from the settled supply read by a measure. tests/cal_meas.tcl holds these now.

## ota_s1, ota_s2, ota_s3, cmfb_dda and the stb, op and ota_ac benches

- **s1's input pair in triode (first sizing, tt).** Loads on nfet_01v8 W=40 L=1 with 0.22 V
  across Rdeg put o1 at 1.08 V, above the pair's common source (1.17 V less a Vdsat): the pair
  ran at Vds 0.08 V and the loop gain read 0.2 dB at 1 MHz. Seen in a plain ngspice sizing deck.
  Fix: nfet_01v8_lvt loads W=96 L=0.5 and a lighter Rdeg; o1 now sits near 0.72 V at tt.
- **s3's PMOS at 840 uA instead of 500 uA (first sizing, tt).** pfet_01v8 L=0.15 in s2's loads
  and s3: the mirror ran at Vds 0.86 V (diode) against 1.06 V (output) with gds 0.87 mS, so the
  ratio of 5 became 6.2 and the CM loop railed (cmc at 0.97 V, outputs at 0.73 V). Fix:
  pfet_01v8_lvt L=0.5 in both (s2's load W=20, s3 W=90), and s2's CS device with 3 x Rdeg
  units so that it carries 100 uA; s3 now reads 525 uA.
- **Output CM 83 mV high (first sizing, tt).** The DDA's level at zero CM error (40 uA in 14
  kOhm, 0.56 V) sat below the Vgs that the nfet_01v8 cmc device needed (0.73 V), and the CM
  loop's 11 dB of gain left the rest as error. Fix: cmc device on nfet_01v8_lvt, W=64, so it
  carries its current near 0.57 V, and the fixed sink trimmed to 200 uA so that the cmc device
  keeps 66 to 187 uA from slow to fast. Output CM now 0.516 V at tt (0.531 slow, 0.511 fast).
- **Loop gain at 85 C 6 dB below 27 C (stb, tt 85 C, first cut).** The lvt pair's Vds fell to
  0.27 V against a Vdsat of 0.18 V when hot (its Vsg falls faster than the loads' Vgs + I Rdeg)
  and its ro to 9 kOhm. Fix: pair at L=2 (W=960; ro doubles) and Rdeg cut from 510 to 360 Ohm
  (o1 50 mV lower): DC loop gain at tt 85 C 29.0 -> 37.2 dB.
- **Phase margin 54 deg at fast (stb, fast 27 and 85 C).** With Rin = 24 Ohm its zero sat at
  51 MHz at tt and near 60 MHz at fast (resistors and capacitors low), above the crossing, and
  s1's Rc-Cc zero moved up alike. A larger Cc (7 units) gave only 2 deg. Fix: Rin 50 Ohm
  (res_generic_po w=2 l=2, zero near 25 MHz at tt): 61.5 deg at fast 85 C, 74.5 at tt.
- **Noise over its limit, mostly s1's Rc (noise, every corner).** In the first cut Rc sat between
  each load's gate and the CM node (thesis eq. 2.6 as drawn), so below the Rc-Cc zero Rc's whole
  noise voltage drove the load: 10.9 kOhm x G_mL = 1.7 mS gave about 7 nV/rtHz at the input a
  side and 71 uV rms at the output at tt. Fix: the Rc-Cc branch goes from o1 to the CM node and
  the loads' gates sit on that node, so Rc's noise reaches o1 only through Cc (s Cc Rc, below
  0.02 in band); Rc 560 Ohm and Cc 7.6 pF keep the pole and zero (1.6 and 38 MHz) and the gain
  above the zero. Noise now 43.5 uV at tt, 53.3 uV at slow 85 C; the input pair leads.
- **Loop gain at 1 MHz below its 40 dB target at 85 C and at fast (stb).** Best figures now:
  39.3 dB at tt 27 C, 35.4 dB at tt 85 C, 32.9 dB at fast 85 C (the rows at 10 MHz and the
  margins hold at every corner). Cause: the kit's lvt PMOS has little ro (45 uS at 300 uA even at
  L=2), so r_out1 is about 13 kOhm and s1's DC gain about 40; the output node (Rf+Rs, the load and
  s3's ro) holds s3's gain. Attempts: (1) Cc 14x14 um (zero 36 MHz, pole above 1 MHz): +4.5 dB
  at 1 MHz; (2) pair L=1 -> L=2: +2.8 dB at tt, margin -10 deg; (3) Rdeg 510 -> 360 Ohm: +1.9 dB
  at tt, +4.7 dB at 85 C. Not yet tried: a cascoded pair (no headroom at 0.5 V CM and 1.62 V
  without a bias line the cell does not have), s3 at longer L (its gate load lowers s2's pole).
- **Output offset before calibration sigma 18.9 mV (op, tt, 8 mismatch samples).** Up to 35 mV,
  against the DAC's +-50 mV and the plan's sigma of 15 mV. Cause: the Rdeg units (res_high_po
  w=1.41 l=0.35, 0.5 um2) of s1's loads: their mismatch moves each load's current by
  (dR/R) I Rdeg G_mL, about 2 mV at the input a side. Loads of four times the area changed
  nothing (17.6 mV). Fix: Rdeg units w=5.73 l=5 (29 um2, same 360 Ohm) in s1, s2 and the ff
  device: sigma 4.5 mV, range -7.6 to +7.3 mV.
- **The CM loop loses its gain at low bias (stb --at ibias_ua=3,5, every corner).** cm_lg_dc_db
  -30 to -56 dB at 3 uA: the DDA's level (tail current times its 14 kOhm load) falls with the
  bias while the cmc device's threshold does not, so the cmc device turns off. The differential
  loop stays stable (pm_deg 43 or more, one crossing). Not fixed: a diode in the DDA's load
  would track the threshold but cut the CM loop's gain by about 10 dB.
- **Comparator starved at slow; preamp pair in triode at fast (comp, slow and fast).** At slow
  (1.62 V, -40 C) the comparator drew 37 uA instead of 60 and took 63 ns to decide: the en
  switch sat in series between ncmp and the diode's drain and gate, so its gate drive was
  1.62 V less the diode's 0.85 V, near its threshold; the drop pushed the bias cell's PMOS
  output (here the bench's) into triode. At fast (1.98 V, 85 C) the lvt pair's source sat at
  0.76 V and its drains at 0.66 V: 0.1 V across the pair, preamp gain 3.4. Fixes: the diode's
  gate now sits on ncmp and the switch in its drain (a drop of up to 0.6 V leaves it saturated),
  with an lvt pass switch (no DC current) to the mirrors' gate line; loads 155 -> 140 squares;
  the pair's bulk on vdd (the body effect lifts its source about 0.15 V). Now 56/59/62 uA and
  gain 10.4/8.9/7.7 at slow/tt/fast, decisions in 4.4/3.2/2.9 ns; offset at tt over 8 samples
  -0.5 to +1.5 mV, sigma 0.68 mV.
- **Loop gain at 1 MHz, continued (stb).** Attempt (4): Rb1 100 -> 200 kOhm and Rb2 5.9 -> 8 kOhm
  (s2's gain 2 -> 2.7, its pole 100 -> 75 MHz): +2.2 dB, now 41.5 dB at tt 27 C and above 40 dB
  at -40 and 27 C at every corner; still missed at 85 C (37.5 tt, 38.4 slow, 35.1 fast). Rb2 of
  10 kOhm gave +1.3 dB more but 58.7 deg at fast, 85 C; s2's and s3's PMOS at L=0.75 gave +1 dB
  and cost 16 deg of margin at tt. Both left out.
- **cmc pole at 1.4 times the CM crossing (cmfb_dda alone, tt).** With the cmc devices at W=64
  L=0.5 (chosen for the CM level), their gates loaded the DDA's 14 kOhm so that the cmc pole sat
  at 33 MHz against a CM crossing of 24 MHz; the CM margin (77 deg) held only through the
  output node's Rin-Cin zero. Fix: cmc devices W=32 L=0.18 (a quarter of the gate) and DDA loads
  of 16 kOhm (level 0.62 V): cmc pole 99 MHz, CM margin 89 deg or more, output CM within 27 mV
  of vcm. The CM loop now crosses at up to 55 MHz (fast, -40 C), so the pole is 2 to 5 times the
  crossing, not 5 everywhere. Cost: the short cmc devices' ro takes 0.8 dB of loop gain at 1 MHz
  (40.7 dB at tt).

## Corner crossings, the output common mode and the R7 runs

- **Outputs latched low at ff, high passives, 27 and 85 C (op and cal, crossing
  fast_high_passives).** The output CM read 0.379 V at 27 C and 0.109 V at 85 C, and zt 2.86 kOhm
  at 85 C; the crossing's own temperature (-40 C) read 0.482 V and hid it. Cause: cmfb_dda's
  sense devices (outp and outn against vcm) drained into a 16 kOhm load. When the outputs fell,
  that drain rose above what their sources could follow, they went into triode, the tail current
  turned to the vcm side, and cmc rose and held the outputs low: a second stable state. Fix: the
  sense devices drain to vss, with no load. This alone raised the output CM by about 20 mV at
  every corner (the two halves of each pair now see unequal drain voltages).
- **Output CM 0.580 V at ss, low passives, -40 C (op, crossing slow_low_passives).** The DDA's
  level at zero CM error is its vcm-side current times a res_high_po load, 0.46 V there against
  the 0.64 V that s3's cmc devices needed, and the CM loop's 18.5 dB could not absorb it. A
  stronger DDA at the same level cuts its cmc pole. Fix: the load is RL1 16 kOhm in series with
  RL2 48 kOhm, RL2 bypassed by a 5 pF MIM (C2) above about 0.7 MHz, and a 20 uA sink (MS) on cmc
  keeps the level near 0.63 V. The DDA's DC gain is about 4 times that of RL1 alone, while the
  load above 1 MHz and the cmc pole stay as they were. Output CM now 0.473 to 0.524 V at every
  corner, temperature and crossing (cal, no mismatch), CM loop DC gain 23 to 32 dB, cm_pm_deg
  78 deg or more. Tried first: RL2 16 kOhm with a 15 uA sink (output CM 0.484 to 0.550 V), and
  RL2 32 kOhm with 23 uA (0.503 to 0.553 V).
- **Rows missed at low bias (make stb-low-bias).** At 3 uA the loop gain at 10 MHz falls below
  6 dB at most corners, and the phase margin to 48 deg at tt and 43 deg at fast. At 5 uA the
  loop gain misses at slow, 85 C and the margin at fast, 27 and 85 C. The rows hold at 10 uA.
  The loop keeps one crossing and its phase reaches -180 deg only below 0 dB at every point, so
  it stays stable. The CM loop, which lost all its gain at 3 uA with the first DDA, now keeps 1
  to 16 dB (doc/stb_low_bias.md).

## The drawn OTA

- **A planted layout fault passed LVS (faults check of signoff/ota.toml).** The patched
  layout/ota.tcl (dummy gates on inp) was rebuilt in a copy whose build/layout still held the last
  run's .mag files. Magic loaded the old ota_s1 from there and the script drew over it, so the old
  wiring stayed and LVS matched. Fix: `make layout` empties build/layout before Magic runs; the
  fault now fails LVS.
- **Vias missing with no error (layout/ota.tcl, first cut of s1).** A via centred between two 5 nm
  grid points came out 0.255 um wide, under the kit's 0.26 um, and the kit's via procedure drew
  nothing and only printed to stderr. Fix: `vias` centres each cut on the internal grid and sizes
  it in whole units.
- **IM3 deck floor 26 dB below the deepest figure (im3, fast, -40 C).** With every point of the
  im3 row run (9 a corner), the deepest schematic figure was -124.3 dBc at fast, -40 C, while the
  deck's floor around the linear stand-in read -150.8 dBc at a 0.2 ns maximum step. Fix: 0.1 ns
  maximum step and output grid; the floor reads -237.6 dBc. The same change moved the transistor
  figures up (tt, 27 C: -113.4 to -110.0 dBc on the schematic; fast, -40 C: -112.6 dBc extracted),
  so part of the old depth was the integration's own error.
- **OTA stages read 0 in the noise grouping (noise, extracted OTA).** benches/noise_contrib.tcl
  found the stage of an OTA device in its instance path (xota.xs1.xm1). The extracted OTA is one
  flat cell whose devices Magic numbers (xota.x204), so every stage read 0 uV rms and only the
  OTA total was right. Fix: the script reads the ota cell from the run's netlist and places each
  device in its stage by the nets on its drain and source, which keep the schematic's names
  (o1p, xs1_cs), and spreads the stage across the unnamed nets between resistor segments. At
  tt, 27 C the extracted split is 33.9, 3.8 and 0.7 uV rms for s1, s2 and s3 (schematic 34.0,
  3.7 and 0.7).

## The Verilog-A model and the model bench

- **Stage contributions summed 13 dB short of the model's IM3 (model, tt).** Each stage, driven in
  place with the 10 and 19 MHz swings alone, gave contributions whose sum read -121.9 dBc against
  the model's own -108.9 dBc. Cause: at tt most of the IM3 comes from second-order terms mixing
  the tones with the second-order products at the nodes (9, 20, 29 and 38 MHz), which that drive
  leaves out, and the 1 MHz bins of the stage currents were multiplied with the .ac paths
  without conjugation (a bin of re cos + im sin is the phasor re - j im). Fix: the contributions
  come from a second in-place drive that adds the products, with the bins conjugated. Driven
  with the model's own swings, their sum matches the model's 1 MHz output within 0.1% at tt.
  The closure on the tones alone is kept as the stage closure.
- **s3 missed its in-place closure (model, slow).** With fifth-order fits over six times the 1x
  swing, s3 read 0.56 dB and -2.9 deg against the transistor stage, because the terms above the
  fifth folded into the cubic ones over that range. Fix: seventh-order fits over four times the
  swing (still past the 3x run's peak); s3 reads 0.06 dB and -0.5 deg at slow.
- **The model bench stopped on the drawn cmfb_dda (model, tt).** It fitted each DDA device through
  its probe by schematic name (@m.xdda.xma1...), and the extracted cell numbers its devices
  (x0 to x21) and splits every nf=2 pair and every mult=4 tail into units. Fix: model/model.tcl
  takes a schematic cell's device by its name and a drawn cell's by its nets (the same kind, gate,
  drain and source, either way round) and sums the units' currents. A first cut negated the units
  drawn with drain and source swapped, and the fingers cancelled (in-place DDA closure off by
  114 dB): the kit's MOSFET reports id in the direction it conducts, whichever terminal is named
  drain. The sum now takes every unit as it reads; the model closes within 0.35 dB at tt on the
  drawn DDA.
- **The pair-A fault stopped the model bench before it printed anything (model, tt, on the
  drawn cmfb_dda).** With pair A's gates swapped in both views, the model's DDA units are found
  by their drain and source and fit with no gain from the nets the model drives, as the
  schematic fault did by name. The model TIA's .ac loops then lie 27.8 dB under the transistors'
  at 10 MHz, but its two-tone transient stops at 3.9 ns (timestep too small), and the bench
  exited on that error before printing the loop figures. Fix: the bench prints the loop closure
  from the .ac runs, which come first, and then fails on the transient's error.

## The drawn blocks

- **The DAC's sinks lost 6.5% of their current when split (dac, tt).** MKP and MKN (W=6.3) were
  first drawn as two W=3.15 fingers each, placed ABBA about the ndac diode MND. The kit's models
  depend on finger width, so the halves sank 12.14 uA where one W=6.3 finger sinks 12.98 uA from
  the W=5 diode, and the DAC's common-mode current (icm_ua) moved from -0.26 to +1.45 uA. Fix: each
  sink is one W=6.3 finger, placed dummy, MKP, MND, MKN, dummy, mirrored about the cell's axis.
  The sinks then share no centroid; a mismatch between them is a differential offset, which the
  calibration removes, while a common-mode current would not be. The bias mirrors keep the
  schematic's finger widths for the same reason.
- **The comparator's preamp outputs carried unequal wiring (offset_comp, extracted).** The first
  drawing put about 2.4 fF more on xa than on xb: metal4 straps on the right stood beside the xa
  riser, and the load pattern put only one output on an outer segment. Fix: mirrored straps, a
  mirrored load pattern (dummy, B A A B A B B A, dummy) and symmetric rail ends; xa and xb read
  68.1 and 67.8 fF. The latch had the same fault in its crossing (ob nearer q than oa was to qb);
  da and db tracks now run on both sides of the crossing and q and qb cross over in the channel
  (oa 12.00 fF, ob 11.95 fF).
- **Two metal1 drain pads of the ia and ib inverters 0.065 um apart (offset_comp).** Found on
  reading the script before DRC ran; the pads are merged.
- **signoff/stitia.toml took 31 minutes with every block extracted (CI past 30 minutes).** The
  drawn bias, offset_dac and offset_comp bring their dummies, units and fingers as separate
  devices (711 MOSFETs in the TIA against about 415), and the im3 bench's two transients at a
  0.1 ns step grew to about 12.7 CPU-minutes a point (153 of 231 CPU-minutes). The tones need far
  less than the 4 us of settling that the deck allowed: on the records of that run (commit
  0acfb9f), the [2, 4] us window reads the same IM3 as the [4, 6] us one within 0.01 dB and the
  same slope at all 12 points, and the model bench's transistor and model runs agree to 0.001 dB
  at all four corners; a 1 us start moved IM3 by up to 0.15 dB. Fix: the im3, im3_paths and
  model decks run 4 us and read the 2 us after 2 us of settling.

## mode_sw and the mode_sw bench

- **The input switch over its 20 Ohm at 70 um (plain ngspice run, tt).** With 1 mV across it at
  0.5 V, an nfet_01v8 of 70 um at L=0.15 read 20.1 Ohm. Without signoff's start-up settings
  (ngbehavior=hsa) the same device read 19.7 Ohm, so sizing runs use that start-up file. Fix: the
  input, Cf and shunt switches are 80 um in 16 fingers, 17.6 Ohm in the mode_sw bench at tt.
- **Gate edges 1% short (mode_sw known-answer test).** At a 0.2 ns maximum step the bench read a
  2.197 ns RC edge as 2.177 ns, because the 10 and 90% crossings are interpolated between steps.
  Fix: a 0.05 ns maximum step, which reads 2.195 ns; the bench takes 15 s at tt.
- **The narrow input switch cost 3 % of Zt (review of the switch-over).** At 17.6 Ohm it sits in
  series with the 500 Ohm source. Fix: 360 um in 6 fingers, 3.8 Ohm at tt, 0.74 % of Zt
  (doc/narrow_switches.md); the narrow driver was scaled to the larger gate.
- **A tie of W=0.42 um at L=20 had no model at ss, -40 C (mode_sw bench).** The kit's bins stop
  short of it there. Fix: W=0.5 um.

## rgc, stitia_wide and the wide benches

- **CG in triode (rgc unit bench, tt).** The first mirror diode, a pfet_01v8 (Vsg 1.17 V at
  30 uA), put the CG's drain at 0.63 V with its source at 0.5 V, so the CG ran at 0.13 V of Vds
  and its gm fell to a third. Fix: lvt mirror devices (Vsg 0.68 V), which leave the CG 0.6 V.
- **An lvt CG does not fit at 1.8 V (device sweep, every corner).** An nfet_01v8_lvt CG at
  100 uA with its source at 0.5 V needs 0.56-0.79 V of Vgs, so its gate sits above the boosting
  pair's 1.0-1.27 V source. Fix: a native CG (nfet_03v3_nvt, Vgs -0.1 to 0.25 V); its model
  bins stop at L = 0.9 um and W = 4 um a finger.
- **The regulated loop wired for positive feedback (rgc unit bench, tt).** The boosting pair's
  inp device first drove the inn side's CG gate, and the input impedance read 14 kOhm. Fix:
  each side's device drives its own side's chain; only Cpfb crosses to the other side.
- **Chain resistors at a sixth of their value (rgc unit bench, tt).** The chain was sized at
  2 kOhm a square, which is res_xhigh_po's; res_high_po is about 325 Ohm a square. Fix: lengths
  from 325 Ohm a square, as stitia.spice sizes Rf.
- **Noise 244 uV against 140 uV (noise_wide, tt, schematic blocks).** The boosting amplifier's
  load sinks made 101 and 66 uV a side (flicker and 4kT gamma gm, referred to the input through
  A's gm), the input and virtual-ground NMOS sinks 55 and 47 uV a side. Fix: degenerated load
  sinks (2.2 kOhm, their noise near 4kT/R), resistors for the input and virtual-ground DC
  sinks, and no virtual-ground shunt (its 460 Ohm added 16 uV and raised the OTA's noise gain
  from about 1 to 5 in band). Noise read 129 uV at tt after these.
- **The input CM loop out of range (ff, 1.98 V, 85 C, rgc unit bench).** The CMFB trimmed the
  tail with a PMOS whose gate could not rise far enough at 1.98 V, so the inputs sat at
  0.52 V and 46 uA flowed back into the source. Fix: an NMOS that bypasses part of the tail.
- **The CM loops rang at about 120 kHz (step_wide, tt).** A 10 uA step left the inputs swinging
  0.47-0.55 V and the virtual grounds 0.41-0.67 V for 10 us. Cause: the boosting amplifier's
  drains had no common-mode load but current sources, so their CM node made a second pole near
  100 kHz beside the CMFB's own. A diode-loaded CMFB was stable but had too little gain (the
  inputs sat at 0.55 V). Fix: an lvt NMOS diode at the chain's midpoint, a differential ground,
  which gives h a CM impedance of a few kOhm; the 5T CMFB keeps the one dominant pole (5 pF).
- **The wide mode inverted the transimpedance (step_wide, tt).** A current drawn from inp
  raises the CG current, so the mirror pushed current into vgp, where narrow draws it: Zt had
  the opposite sign in wide mode. Fix: each side's mirror output crosses to the other virtual
  ground.
- **Phase margin 46 deg at fast, 85 C (stb_wide, CI run on aab4206).** The fast corner's low
  passives and hot gm leave the loop crossing near 29 MHz, inside the dip that the feedback
  factor's pole-zero pair makes (review finding R25); 20 pF and 140 Ohm at the outputs were
  not enough. More series resistance lifts the hot corner but lets the crossing run to 120 MHz
  at fast_high_passives, -40 C (50 deg at 225 Ohm). Fix: 30 pF and about 175 Ohm, which read
  51.6 deg at fast, 85 C and 58.4 deg at fast_high_passives, -40 C.
- **Noise groups not read at fast, -40 C (noise_wide, CI run on aab4206).** The virtual-ground
  sinks' switch (W=20) sat at about 2 mV of Vds, and the kit's model gave its thermal noise as
  nan, which the noise-group script refuses. Its noise is common mode. Fix: W=4, about 10 mV.
- **The im3_wide operating point falls back to a transient one (every corner).** At reltol 1e-6
  and abstol 1e-12 Newton's method does not settle the switched capacitors' floating plates,
  which only the off switches' leakage holds. Kept: the deck now checks the input and output
  common mode before it runs, and its Zt matches ac_wide's.
- **The -3 dB frequency outside 7-15 MHz at three corners (ac_wide, `.ci/run` on 24d5264).**
  17.0 MHz at fast, -40 C, 6.95 MHz at slow, 85 C and 6.67 MHz at fast_high_passives, 85 C.
  Cause: the rgc's complex pair follows gm (1 + A) of devices at fixed currents, and the input
  sink resistors, whose value rises hot, lower the CG's current hot, so the frequency spreads
  2.5 times where the passives alone spread it 1.5 times. Cpfb from 1.6 to 2.8 pF and C' from
  3.2 to 3.5 pF moved the centre but not the spread. Not fixed: the CG current and A's gain
  must track temperature. Pending.
- **Noise 142-144 uV hot against 140 uV (noise_wide, `.ci/run` on 24d5264).** At slow, 85 C and
  fast_high_passives, 27 and 85 C. The rgc makes about 84 uV, its boosting pair about 41 uV a
  side. Not fixed: more gm in the pair costs power, and 4.50 mW at tt leaves 0.5 mW. Pending.
- **The input CMFB's tail near triode, and its offset in the CG's bias (operating-point check,
  every rgc device at tt, slow and fast, hot and cold; not a bench).** Every rgc transistor but
  the sinks' switch holds 80 mV or more over its Vdsat, except the CMFB tail MTC at slow, -40 C
  (23 mV): the W=4 lvt pair needs 0.85 V of Vsg there. A W=16 pair gives 118 mV, but it also
  moves the CMFB's systematic offset, and the CG's bias follows the inputs' common mode through
  the 500 Ohm source (2 uA a mV): the CG current rose 7.5 % at tt and the -3 dB frequency 3 %.
  Not changed in this step, which signs the design as CI ran it. Pending (rgc_cm_bias).

## Wide mode over corners: the tracking reference (`signoff sim` runs on 6f6e817 and 27bc07a)

- **The -3 dB frequency still leaves 7-15 MHz at fast (second attempt, ac_wide on 6f6e817).**
  The rgc now takes every bias from a reference whose lvt replica of A's pair holds gm R of
  res_high_po (rgc_track: gm R of the replica 1.02-1.17 over every corner and temperature).
  The spread over temperature fell from 13.2-8.7 MHz to 10.9-10.1 MHz at tt, but fast reads
  15.3-16.4 MHz at all three temperatures, and slow, 85 C 7.04 MHz. Cause: the pair's
  frequency now follows R and C, as planned, but its Q is sqrt((1 + G Rs) tau1 tau2)/(tau1 +
  tau2) with G = gm_CG (1 + A) and the source's fixed 500 Ohm as Rs. G following 1/R raises Q
  where R is low (peaking 0.55 dB at fast against 0.02 dB at slow), and the flatter response
  carries the -3 dB point out; the rgc alone follows R^-1.22 and C^-0.93. Side results:
  a replica at L=1 moved its gm R by 3.5 % per 0.18 V of supply (channel-length modulation),
  so it is L=4 at four times the width; A's pair with its body on its source tracked the
  replica within 1.8 % but kept only 79 mV of Vds at fast, 85 C, where A collapsed (Zt 3.12
  kOhm), so its body stays at vdd (4 % tracking); a CG four times wider (W=120) sat near weak
  inversion, where its gm/I stays flat while the replica's moves with process, and tracked
  twice worse than W=30. Pending.
- **Shaping Q against the passives (third attempt, experiment decks on the rgc and the whole
  TIA at slow, tt and fast).** A search over Cwin, C', Cpfb, the CG's current, A's gain and
  Cf_w found the fast-to-slow ratio of the -3 dB frequency at 27 C fall from 2.26 to 1.9 only
  where Cwin reached 90 pF, whose noise read 171 uV at slow, 85 C. A 13 kOhm resistor from
  each CG's gate to its source cut the ratio to 1.8, but its DC current starves the CG where
  its Vgs is large (slow, -40 C: Zt 1.3 kOhm), and AC-coupled it lost the effect, so the
  effect came from the bias, not the damping. Not fixed: a Q that holds over the passives needs
  either a source impedance that follows res_high_po or a G that does not, and neither fits
  in this step. The design keeps Cwin 45 pF and C' 4.8 pF, with slow, 85 C just inside the
  window. Pending.
- **Degenerating the CG's mirror for noise (noise_wide, experiment decks).** 0.15 V of source
  resistance in the mirror cut its noise by a third, but took the CG into triode at slow,
  -40 C (f3 6.4 MHz). Not used.
- **nan in the noise of the output R-C switch at fast, -40 C (noise_wide on 6f6e817).** With
  the new vss tie beside it, the switch sat at exactly 0 V of Vds and the kit's body-resistance
  noise read nan; the same tie switched off did too. Fix: the tie feeds its plate from vdd, so
  a few uA pass through the on switch in wide mode and hold orp near vdd - Vt in narrow mode.

## The rgc's input common-mode loop (`signoff sim` runs on bd8b1ad and 4fbf254)

- **The input CM loop oscillates near 3 MHz at fast and at tt, 85 C (stb_rgc_cm and kick_wide
  on bd8b1ad).** Broken at the CMFB's output, the loop read -8.6 to 57.3 deg, 11 of 12 points
  under 45, and after a 2 uA kick the virtual grounds' CM kept a limit cycle of up to 133.6 mV
  pk-pk at 5 of 12 points. stb_wide breaks only the TIA's loops, and step_wide reads 3 us of the
  differential output, so neither saw it. Cause: the CMFB sank part of the load chain's current
  at m beside an lvt diode that took the rest. m's level is pinned by the native CG's Vgs, so
  hot the diode's share fell to 1-3.5 uA against the sink's 20-35 uA. m then read 10-30 kOhm,
  the sink's gain onto m grew about 30 times from slow, -40 C to fast, 85 C, and m with R2 and
  C' put a pole at 0.6-1 MHz under the 2.4-3.9 MHz crossing. Fix: MDM carries the chain's
  current less a fixed 10 uA, its gate shifted below m through RG, and the CMFB steers that
  tail between RG and m, so the shift is bounded and m stays at a few kOhm. The loop reads
  62.8-81.5 deg with its crossing at 0.36-0.99 MHz, and the kick leaves no swing.
- **A first cut of the shifted diode latched at tt, -40 C (stb_rgc_cm, experiment netlists).**
  The CMFB's sink drew its current from m through RG with no bound. Once it took nearly the
  whole chain current, MDM's gate fell faster than RG's drop rose, and the operating point
  settled with MDM off and ncm at the rail. Degenerating the sink bounded it but widened ncm's
  swing over the corners, so the inputs' error grew to several mV. Fix: the steering pair on a
  10 uA tail, below the chain's least current (about 17 uA).
- **The steering tail in triode (operating-point check of the new devices, every corner and
  crossing at -40 and 85 C; not a bench).** With a regular W=4 pair on cd, the pair's sources
  sat at 0.07-0.11 V, under MGT's 0.10-0.16 V of Vdsat, so the tail gave less than its 10 uA and
  its current moved with the steering. Fix: an lvt pair of W=8 units lifts gt to 0.19-0.22 V,
  60 mV or more over MGT's Vdsat; the loop reads 61.6-80.1 deg with it.
- **The band edge rose 3 % once the inputs sat at vcm (ac_wide).** The old loop's systematic
  offset held the inputs 0.9-2.2 mV low, which took 2-9 uA off the CGs through the source. With
  it gone the -3 dB frequency read 10.82 MHz at tt and 16.65 MHz at fast, -40 C. Fix: the
  sinks' reference MPS from W=16 to 15 (input sinks 44 uA), which gives 10.54 and 16.24 MHz. The
  hot corners keep about 0.2 MHz more than before (fast, 85 C 15.53 against 15.33 MHz), because
  the old offset grew hot, and the noise at fast_high_passives, 85 C reads 139.4 against
  135.6 uV for the same reason.
- **noise_wide read nan at fast, 85 C (noise_wide).** Not the design: ngspice integrates each
  source's density on its own, in log-log steps, and the body-resistance noise of two
  cmfb_dda devices reaches the output through a path that cancels near 9.1 MHz. The step across
  that notch overflows (an exponent over 700), so the source and the total read nan while the
  spectrum stays finite. Fix: the deck integrates the total spectrum itself, and noise_contrib
  leaves such a source out only when the others still add up to that total within 1 %.
