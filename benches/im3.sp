* im3: out-of-band two-tone linearity of the whole TIA (rows im3, im3_stretch)
*
* What it runs, on the transistor TIA (spice/stitia.spice, every analog block as transistors):
*  1. .ac of the differential transimpedance Zt(f) = V(outp,outn) / I(diff) from 1 to 19 MHz
*     in 1 MHz steps (written to zt.txt; zt_1meg_kohm printed here).
*  2. Two-tone transients: differential current tones at 10 and 19 MHz, 50 uA peak each, through
*     the 1 kOhm differential source (500 Ohm a side to a 0.5 V bench node); then the same at 3x
*     the amplitude (150 uA peak each) for the slope. The third-order product 2 x 10 - 19 falls
*     at 1 MHz, inside the band.
*  3. benches/im3.tcl (the bench's post script) takes the differential output of each run over
*     whole 1 us periods after settling (every tone is a whole multiple of 1 MHz, so the window
*     is coherent: no leakage, no window function), finds the complex bins at 1, 10 and 19 MHz,
*     and prints
*        im3_dbc   = worse of 20 log10[(V(1 MHz)/|Zt(1 MHz)|) / (V(fk)/|Zt(fk)|)], k = 10, 19 MHz
*        im3_slope = (IM3 at 3x - IM3 at 1x) / 20 log10(3), in dB/dB (2 for a third-order product)
*
* Accuracy (design-review R10): reltol 1e-6, vntol 1e-9, abstol 1e-12, maximum step 0.1 ns,
* coherent tones; the numerical floor of this very deck around a linear stand-in is a test
* (tests/im3_floor_test.tcl), which must sit at least 30 dB below the deepest corner's figure.
* The comparator is held off (cmp_en 0, clock low) and the DAC sits at mid code, as after a
* calibration that found no offset.

.include $ROOT/spice/stitia.spice

.param amp = 50u
* Timing (also the window that benches/im3.tcl reads): settle 4 us, then 2 us analysed (6 us)

* Supply and the 10 uA bias reference, the 0.5 V vcm reference (gates only)
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* The source: the mixer as a Norton current source with 500 Ohm a side to a 0.5 V bench node.
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500
* Differential tones (current leaves inn, enters inp); iac gives the .ac stimulus alone.
iac inn inp dc 0 ac 1
i10 inn inp dc 0 sin(0 {amp} 10meg 0 0 0)
i19 inn inp dc 0 sin(0 {amp} 19meg 0 0 0)

* The next stage: 10 kOhm to its 0.5 V virtual ground and 1 pF a side
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p

* Logic pins through 50 Ohm: DAC at mid code (32 = d5 only), comparator off, clock low
vhi hi 0 {vdd}
vlo lo 0 0
rd5 d5 hi 50
rd4 d4 lo 50
rd3 d3 lo 50
rd2 d2 lo 50
rd1 d1 lo 50
rd0 d0 lo 50
ren cmp_en lo 50
rck clk lo 50
ccmp cmp 0 5f

xtia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

.options reltol=1e-6 vntol=1e-9 abstol=1e-12 method=trap
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* --- 1. Zt(f) from .ac: 1 to 19 MHz in 1 MHz steps
ac lin 19 1meg 19meg
let ztmag = mag(v(outp) - v(outn))
wrdata zt.txt ztmag
meas ac zt_1meg find ztmag at=1meg
let zt_1meg_kohm = zt_1meg / 1000
print zt_1meg_kohm

* --- 2. Two-tone transients at 1x and 3x: 0.1 ns maximum step and output grid
tran 0.1n 6u 0 0.1n
let vod = v(outp) - v(outn)
linearize vod
wrdata tone_1x.txt vod

alterparam amp = 150u
reset
tran 0.1n 6u 0 0.1n
let vod = v(outp) - v(outn)
linearize vod
wrdata tone_3x.txt vod
.endc
.end
