* stb_rgc_cm: loop gain of the rgc's input common-mode loop in wide mode

* The loop runs from the CMFB's output ncm through the sink on the load chain's midpoint, the CG
* gates, the CGs as followers onto the inputs and the CM sense back to the CMFB pair. It is
* broken between ncm (the CMFB's output and its capacitor) and ncm_gate (the sink's gate), with
* Tian's double injection, at the TIA's own operating point.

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

xtia vdd vss ibias vcm inp inn outp outn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide ncm ncm_gate stitia_wide_break

* Tian probe between ncm and ncm_gate
* Both have zero DC, so the operating point is that of the closed loop.
vprb ncm_gate ncm dc 0 ac 0
iprb 0 ncm dc 0 ac 0

.control
set num_threads=1

* Check the operating point
op
if length(v(ncm)) < 1
  echo "ERROR: stb_rgc_cm operating point failed"
  quit 1
end
let cm_in_v = (v(inp) + v(inn)) / 2
let ncm_v = v(ncm)
print cm_in_v ncm_v
if abs(cm_in_v - 0.5) > 0.25
  echo "ERROR: stb_rgc_cm operating point out of range"
  quit 1
end

* Run 1: voltage injection
alter @vprb[acmag] = 1
ac dec 40 1k 1g
let tv = -v(ncm) / v(ncm_gate)

* Run 2: current injection
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 40 1k 1g
let ti = (1 + i(vprb)) / (-i(vprb))
let t = ({ac1.tv} * ti - 1) / ({ac1.tv} + ti + 2)

* Magnitude and continuous phase
let f = real(frequency)
let ldb = db(t)
let lph = 180/pi * cph(t)
let np = length(f)

* Find every 0 dB crossing
let ncross = 0
let pm_min = 1e9
let ugf = 0
let k = 1
while k < np
  if (ldb[k-1] > 0 and ldb[k] <= 0) or (ldb[k-1] <= 0 and ldb[k] > 0)
    let w = ldb[k-1] / (ldb[k-1] - ldb[k])
    let fx = exp(ln(f[k-1]) + w * (ln(f[k]) - ln(f[k-1])))
    let phx = lph[k-1] + w * (lph[k] - lph[k-1])
*   Fold the margin into (-180, 180], so that a loop of the wrong sign reads negative.
    let pmx = 180 + phx
    let pmx = pmx - 360 * floor((pmx + 180) / 360)
    let ncross = ncross + 1
    let fxm = fx / 1e6
    echo "crossing $&ncross at $&fxm MHz, phase margin $&pmx deg"
    if pmx < pm_min
      let pm_min = pmx
    end
    let ugf = fx
  end
  let k = k + 1
end

* Find the first -180 deg passage
let ngm = 0
let gml = 0
let k = 1
while k < np
  if ngm = 0
    if (lph[k-1] > -180 and lph[k] <= -180) or (lph[k-1] <= -180 and lph[k] > -180)
      let w = (lph[k-1] + 180) / (lph[k-1] - lph[k])
      let gml = ldb[k-1] + w * (ldb[k] - ldb[k-1])
      let ngm = 1
    end
  end
  let k = k + 1
end

* Print figures
meas ac lg_1meg_db find ldb at=1meg
meas ac phase_1meg_deg find lph at=1meg
let lg_dc_db = ldb[0]
let lf_phase_deg = lph[0]
let crossings = ncross
print lg_dc_db lf_phase_deg crossings
* A loop that never reaches 0 dB prints no margin, so the row reads it as missing.
if ncross > 0
  let pm_deg = pm_min
  let ugf_mhz = ugf / 1e6
  print pm_deg ugf_mhz
else
  echo "no 0 dB crossing of the input CM loop gain: pm_deg and ugf_mhz not defined"
end
if ngm > 0
  let gain_margin_db = -gml
  print gain_margin_db
else
  echo "the input CM loop phase never passes -180 deg up to 1 GHz: no gain margin"
end
wrdata stb_rgc_cm_loop.txt ldb lph
.endc
.end
