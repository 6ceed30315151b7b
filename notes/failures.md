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
