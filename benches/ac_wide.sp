* ac_wide: transimpedance of the wide mode, its -3 dB frequency and rejection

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
iin inn inp dc 0 ac 1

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
.control
set num_threads=1

* Check the operating point
* A failed operating point can come back unsettled from the transient fallback, so the run stops
* unless the outputs, inputs and virtual grounds sit near 0.5 V.
op
if length(v(outp)) < 1
  echo "ERROR: ac_wide operating point failed"
  quit 1
end
let vocm = (v(outp) + v(outn)) / 2
let cm_in_v = (v(inp) + v(inn)) / 2
let cm_vg_v = (v(xtia.x1.vgp) + v(xtia.x1.vgn)) / 2
let idd_ma = -i(vdd) * 1e3
print vocm cm_in_v cm_vg_v idd_ma
if abs(vocm - 0.5) > 0.15 | abs(cm_in_v - 0.5) > 0.25 | abs(cm_vg_v - 0.5) > 0.25
  echo "ERROR: ac_wide operating point out of range"
  quit 1
end

* Sweep the transimpedance
ac dec 100 100k 1g
let ztmag = mag(v(outp) - v(outn))
let sentinel = 1e99
let z1 = sentinel
let f3 = sentinel
meas ac z1 find ztmag at=1meg
let rel = db(ztmag) - db(z1)
meas ac f3 when rel=-3 fall=last
if (z1 > 1e98) | (f3 > 1e98)
  echo "ERROR: ac_wide: no 1 MHz point or no -3 dB crossing"
  quit 1
end

* Read the rejection at three times the -3 dB frequency
let f3x = 3 * f3
let r3 = sentinel
meas ac r3 find rel at=f3x
if r3 > 1e98
  echo "ERROR: ac_wide: no point at three times the -3 dB frequency"
  quit 1
end

* Find the peaking below the -3 dB frequency
let fr = real(frequency)
let k = 0
let pk = -1e9
while fr[k] < f3
  if rel[k] > pk
    let pk = rel[k]
  end
  let k = k + 1
end

* Print figures
let zt_1meg_kohm = z1 / 1000
let f3db_mhz = f3 / 1e6
let rejection_3x_db = -r3
let peaking_db = pk
print zt_1meg_kohm f3db_mhz rejection_3x_db peaking_db
wrdata ac_wide.txt ztmag
.endc
.end
