* step_wide: 10 uA current step through the wide mode

.include $ROOT/spice/stitia_wide.spice

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* Source, 500 Ohm a side
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500

* Step 10 uA at 1 us, 1 ns edge
* The step draws current out of inp and into inn, so the output step is positive.
istp inp inn pwl(0 0 1u 0 1.001u 10u)

* Next stage
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p

* Logic pins: code 32, comparator off, wide high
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
rwide wide hi 50

xtia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide stitia_wide

.save v(outp) v(outn)

.control
set num_threads=1
tran 0.5n 3u 0 0.5n
let vod = v(outp) - v(outn)

* Read the levels before and after the step, and the peak
let sentinel = 1e99
let v0 = sentinel
let v1 = sentinel
let vpk = sentinel
let vmin = sentinel
let vmax = sentinel
meas tran v0 avg vod from=0.7u to=0.99u
meas tran v1 avg vod from=2.5u to=3u
meas tran vpk max vod from=1u to=2.5u
meas tran vmin min vod from=2.5u to=3u
meas tran vmax max vod from=2.5u to=3u
let allm = vector(5)
let allm[0] = v0
let allm[1] = v1
let allm[2] = vpk
let allm[3] = vmin
let allm[4] = vmax
if vecmax(abs(allm)) > 1e98
  echo "step_wide: a measure failed"
  quit 1
end
let dv = v1 - v0
if dv < 10m
  echo "step_wide: the output did not step (less than 10 mV)"
  quit 1
end

* Time to settle within 2% of the step
let band = 0.02 * dv
let tt_ = time
let k = length(tt_) - 1
while (k > 0) & (abs(vod[k] - v1) < band)
  let k = k - 1
end
let tsettle = (tt_[k] - 1u) * 1e9

* Print figures
* The ripple in the last 0.5 us shows a loop or the rgc's positive feedback that does not settle.
let overshoot_pct = 100 * (vpk - v1) / dv
let zt_step_kohm = dv / 10u / 1e3
let settle_2pct_ns = tsettle
let ripple_end_mv = 1e3 * (vmax - vmin)
print overshoot_pct zt_step_kohm settle_2pct_ns ripple_end_mv
.endc
.end
