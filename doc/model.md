# stitia behavioural model

The model describes the OTA and cmfb_dda of the stitia TIA in Verilog-A (model/stitia_model.va,
compiled by OpenVAF), with the rest of the TIA as linear elements at the corner. It follows the
non-linearity model of "Analysis and Design of Highly Linear Base-Band Filters for SAW-Less FDD
Receivers" (doctoral thesis, Pavia, 2019), chapter 3 and appendix A, taken one device at a time
(the transistor-level form that its section 3.1 mentions) rather than one stage at a time, with
the gate-drain cross terms and the second-order terms kept and every coefficient fitted with its
sign. You use it to see which stage sets the IM3 at 1 MHz, with its phase, and to sweep the tone
offset far faster than the transistor TIA allows.

## Equations

Each MOSFET of ota_s1, ota_s2, ota_s3 and cmfb_dda is one element `fet_poly` whose drain current
is a polynomial in its gate and drain voltages about the operating point that the TIA sets at
the corner:

    i_ds = i0 + gm vg + gds vd + gm2 vg^2 + gmd vg vd + gds2 vd^2
              + gm3 vg^3 + gm2d vg^2 vd + gmd2 vg vd^2 + gds3 vd^3
    vg = V(g, s) - vgs0,   vd = V(d, s) - vds0

A device with a degeneration resistor (s1's loads, s2's NMOS, s3's feedforward devices) is one
element from its gate and drain to vss, so the resistor's own node is inside the polynomial.
The thesis's stage terms follow from these. With the gate swing A1 cos w1 t + A2 cos w2 t and no
drain swing, the current at 2 w1 - w2 is (3/4) gm3 A1^2 A2 (eq. 3.1), and the drain swing adds
the gds3 term of eq. 3.2 and the cross terms gm2d and gmd2, which eq. 3.2 leaves out.

Every stage also carries its capacitance matrix as `transcap` elements, i_n = c0 dV(c)/dt, one
for each pair of its nets. The matrix need not be symmetric, so the devices' transcapacitances
are kept. The nets of each stage are these:

| stage | devices | nets of the model | linear elements |
|---|---|---|---|
| s1 | M1, M2 (pair), MT (tail), M3, M4 (loads with Rdeg) | inp inn cs o1p o1n x rcp rcn | Rb1 (x to o1), Rc (o1 to rcp), with Cc in the matrix |
| s2 | M5, M6 (with Rd), M7, M8 | o1p o1n o2p o2n y | Rb2 (y to o2) |
| s3 | M9, M10, M11, M12 (nb sink), M13, M14 (cmc), M15, M16 (feedforward, with Rd) | o2p o2n o1p o1n outp outn cmc | |
| cmfb_dda | MA1, MB1 (sense), MTA, MTB (tails), MA2, MB2 (vcm side), MS | outp outn cmc ta tb mid | RL1 (mid to cmc), RL2 (mid to vss), with C2 in the matrix |

The bias cell's references (nb, pb) and the DDA's own reference (pr) are held at the TIA's
operating point. The extracted wiring of the drawn `ota` is added as capacitors between the
model's nets (2537 fF). The 127 fF that sit on nets inside a degenerated device or between the
segments of Rb1 are left out. offset_dac (at mid code) and offset_comp (held off) are linear
loads with their operating-point currents, conductances and capacitances, and Rf, Cf, Rin and
Cin are each a series element with a shunt capacitor at each end. Source, next-stage load and
supply are the im3 testbench's own (model/model_tia.sp).

## Fitting

The `model` bench (model/model.tcl, a command bench of signoff/stitia.toml) fits the model
at each corner in this order:

1. The extracted transistor TIA runs first: its operating point, Tian's loop gains from 9 to
   20 MHz, Zt from 1 to 19 MHz and the two-tone transient at 1x. The nets of every stage are
   recorded through the transient.
2. Each stage cell (the schematics ota_s1, ota_s2 and ota_s3, and the drawn cmfb_dda) is
   placed alone with every net of the table above forced to the TIA's operating point. Each device is swept over an 11 x 11 grid of
   the two of its nets that follow the TIA (a device with its gate on a bias reference and its
   source on a supply over its drain alone). Each net spans four times its peak swing in the 1x
   run, between 10 and 150 mV, so that the 3x run stays inside. Its current is read at the device
   and fitted to all terms up to seventh order, of which those up to third order are kept. In
   the drawn cmfb_dda the device is the sum of the units that extraction gives it (fingers and
   mult copies, renumbered), found by their drain and source.
3. The same bench drives each forced net in turn in .ac at 1 kHz and 10 MHz. The conductance
   matrix gives Rb1, Rc, Rb2, RL1 and RL2, and the capacitance matrix (the imaginary part over
   w at 10 MHz) gives the transcap elements.
4. The loads and the passives are measured in the same way, and the capacitors of the extracted
   `ota` are read from the run's netlist.

Nothing is taken from the transistor two-tone's IM3. The coefficients are written to
coefficients.spice in the run folder, and model/stitia_model.spice holds the topology that reads
them. The fit code is tested on a synthetic device with gm3 and gds3 of opposite signs
(tests/model_fit_test.tcl), and the bench's readers in tests/model_test.tcl. In
tests/model_floor_test.tcl the model deck runs around a linear stand-in (the tt fit with its
non-linear terms set to zero). It keeps the loop gain of 16.0 dB at 10 MHz and reads an IM3
floor near -234 dBc, far below any figure.

## Closure

The bench checks the model in three layers and prints each:

- **Linear**: the model's differential loop gain at 10 and 19 MHz must lie within 0.5 dB and
  3 deg of the transistor TIA's (lin_lg10_err_db, lin_ph10_err_deg, lin_lg19_err_db,
  lin_ph19_err_deg), and the magnitude of its common-mode loop gain at 9 and 20 MHz within 1 dB
  (lin_cm9_err_db, lin_cm20_err_db).
- **In place**: each stage, transistors and model alike, is driven at its nets with the
  amplitude and phase of both tones that the extracted TIA shows there, and the 1 MHz current
  into its outputs (o1, o2 and out differential, cmc for the DDA) must agree within 0.3 dB and
  3 deg (inplace_STAGE_err_db, inplace_STAGE_err_deg). A second drive adds the second-order
  products at 9, 20, 29 and 38 MHz (inplace_full_STAGE_err_db and _err_deg).
- **IM3**: the model runs the im3 testbench's tones (50 uA at 10 and 19 MHz, then 3x for the
  slope), and benches/im3.tcl's coherent bins read both TIAs. im3_error_db is |im3_model_dbc -
  im3_transistor_dbc| (row model_agreement, at most 3 dB).

Each stage's contribution to the output (contrib_STAGE_dbc, with its phase against their sum in
contrib_STAGE_deg) is its 1 MHz current under the second drive, carried to the output by the
model's closed-loop paths at 1 MHz and referred to the input as im3_dbc is.
contrib_STAGE_transistor_dbc does the same with the transistor stage's current. Note that the
drive with the tones alone gives only the third-order terms. At tt the second-order terms,
acting on the products at the nodes, raise the IM3 by about 10 dB. The model deck at tt, run
once with those terms set to zero, read -119.2 dBc against -108.9 dBc.

## Figures

The closure and agreement figures come from the model bench in `signoff run
signoff/stitia.toml --release` on a clean clone of commit 6bc97d6 (2026-12-22), with every block
drawn and extracted, at each corner of row model_agreement (tt 27 C, slow -40 C, fast 85 C,
fast_high_passives 85 C). The sweeps of doc/model_sweeps.md come from `make model-sweeps` on
commit 330078a, also with every block drawn and extracted. Its model bench reads the same IM3
as the release run within 0.01 dB at every corner.

The linear part against the extracted stb (model minus transistor):

| corner | loop gain at 10 MHz, transistors | error at 10 MHz | error at 19 MHz | CM loop gain error at 9 MHz | at 20 MHz |
|---|---|---|---|---|---|
| tt | 16.08 dB | -0.12 dB, -0.02 deg | -0.13 dB, +0.10 deg | +0.54 dB | -0.17 dB |
| slow | 17.14 dB | -0.13 dB, 0.00 deg | -0.13 dB, +0.09 deg | +0.50 dB | +0.04 dB |
| fast | 14.87 dB | -0.11 dB, -0.09 deg | -0.12 dB, +0.05 deg | +0.60 dB | -0.19 dB |
| fast_high_passives | 11.74 dB | -0.10 dB, -0.12 deg | -0.11 dB, +0.04 deg | +0.47 dB | -0.25 dB |

The in-place closure, driven with both tones (model against transistor stage, 1 MHz current):

| corner | s1 | s2 | s3 | cmfb_dda |
|---|---|---|---|---|
| tt | -0.01 dB, +0.12 deg | -0.02 dB, +0.02 deg | +0.01 dB, +0.19 deg | +0.03 dB, -0.01 deg |
| slow | +0.02 dB, +0.03 deg | -0.01 dB, +0.04 deg | +0.07 dB, -0.54 deg | +0.05 dB, -0.01 deg |
| fast | -0.02 dB, +0.07 deg | -0.06 dB, +0.01 deg | +0.03 dB, +0.28 deg | +0.01 dB, -0.01 deg |
| fast_high_passives | 0.00 dB, +0.07 deg | -0.05 dB, +0.01 deg | +0.01 dB, -0.16 deg | +0.01 dB, 0.00 deg |

IM3 at 1 MHz with 50 uA tones at 10 and 19 MHz, and each stage's contribution (model, with its
phase against their sum):

| corner | transistors | model | im3_error_db | im3_slope | s1 | s2 | s3 | sum of the stages |
|---|---|---|---|---|---|---|---|---|
| tt | -108.49 dBc | -108.85 dBc | 0.36 | 2.05 | -114.6 dBc, +26 deg | -127.7 dBc, +29 deg | -113.9 dBc, -30 deg | -108.4 dBc |
| slow | -110.10 dBc | -110.63 dBc | 0.53 | 2.00 | -117.0 dBc, +17 deg | -134.8 dBc, +26 deg | -115.1 dBc, -16 deg | -109.9 dBc |
| fast | -94.05 dBc | -93.97 dBc | 0.08 | 2.04 | -97.4 dBc, +9 deg | -108.8 dBc, +19 deg | -107.1 dBc, -47 deg | -94.1 dBc |
| fast_high_passives | -92.82 dBc | -92.60 dBc | 0.22 | 2.03 | -95.2 dBc, +9 deg | -107.5 dBc, +16 deg | -107.4 dBc, -65 deg | -92.8 dBc |

cmfb_dda contributes below -180 dBc at every corner. At tt and slow, s1 and s3 are of about the
same size and add 34 to 56 deg apart, so the IM3 there is not a residue of terms that cancel. At
the fast corners s1 leads by 10 dB. Across tone offsets the model stays within 0.53 dB of the
transistor TIA at every point where both ran (5, 10 and 30 MHz, doc/model_sweeps.md).

![IM3 at 1 MHz against blocker offset, model and extracted transistors](figures/im3_offset.png)

The planted fault tests/faults/cmfb_pair_a_swapped.patch (cmfb_dda's pair A with its gates
swapped, in the schematic and in the drawn cell) is caught by row loop_gain_10meg, which read
-0.2 to 4.6 dB at tt in `signoff sim signoff/stitia.toml stb` on a patched copy. The model bench on
a patched copy of the same design at tt finds the swapped pair's units by their drains and
sources, as before by name, so its fits see no gain from the nets the model drives. The model's
loop gain at 10 MHz read -26.5 dB against the transistors' 1.3 dB (lin_lg10_err_db -27.8 dB in
place of -0.13 dB, lin_cm9_err_db +18.8 dB in place of +0.54 dB). Its two-tone run then stopped
with a time step too small, so the bench printed the loop closure and exited with an error,
with no IM3.

## Running it

Build the model with `make model` (build/model/stitia_model.osdi), and run the bench at one
corner with

    signoff sim signoff/stitia.toml model --corner tt

A corner takes 5 to 7 minutes on one core, most of it the transistor two-tone run. The run
folder keeps coefficients.spice, every deck and its log. `make model-sweeps` runs the bench at
each corner and then IM3 against tone offset on the model (tones at f and 2f - 1 MHz, f from 3
to 100 MHz), with transistor points at 5, 10 and 30 MHz, into doc/model_sweeps.md and
doc/model_sweeps.csv.

## Limits

- Capacitances are linear. The junction and gate capacitances' own non-linearity is not in the
  model, and the in-place closure shows what that leaves out at each stage.
- The bias references are held, so a swing coupled onto nb, pb or pr is not modelled.
- The polynomials hold over the fitted range only, about four times the 1x swing. Tones much
  larger than 150 uA leave it.
- The model's topology is the design's. A circuit fault that rewires a device is fitted with the
  intended connections, so the model then disagrees with the transistors.
