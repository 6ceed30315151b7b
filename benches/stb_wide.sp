* stb_wide: differential and common-mode loop gain of the TIA in wide mode

* Phase budget (wide, tt, 27 C)
* The loop's main pole is the OTA's output node. In wide mode Cf_w (7.6 pF) in series with
* Cin_w (33 pF) would load it with only 6 pF, so a switched 30 pF + 175 Ohm from each output
* keeps it near the narrow load, and the crossing near 35 MHz at tt. Above the band beta is
* Cf_w/(Cf_w + Cin_w) = 0.19, as in narrow. Below it the rgc drives the virtual ground from
* about 8 kOhm (its mirror's output resistance in parallel with the 10 kOhm DC sinks), so beta
* rises toward 0.8 under 1/(2 pi Rf (Cf_w + Cin_w)) = 2 MHz: a pole-zero pair near 2 and
* 10 MHz whose lag is largest where the crossing comes lowest, hot at fast (25 MHz, 51.5 deg).
* Rin_w's zero with Cin_w (24 MHz), s1's Rc-Cc zero and the feedforward path hold the phase
* above the crossing, as in narrow. The series 175 Ohm sets the trade: more lifts the hot fast
* corner but lets the crossing run to 120 MHz at fast_high_passives, -40 C (gain margin 5.7 dB
* there with 175 Ohm). The 460 Ohm shunt that flattens beta fully is left out: it added 16 uV
* of noise for 3 deg at tt.

.include $ROOT/spice/stitia_wide.spice

* Supply and references
* ibias_ua lets a run lower the bias current (--at ibias_ua=3,5).
.param ibias_ua = 10
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias_ua * 1u}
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

xtia vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide stitia_wide_open

* Tian probes at the OTA outputs
* Every probe has zero DC, so the operating point is that of the closed TIA.
vprbp outp oap dc 0 ac 0
vprbn outn oan dc 0 ac 0
iprbp 0 oap dc 0 ac 0
iprbn 0 oan dc 0 ac 0

.control
set num_threads=1
op
* run 1: differential voltage injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 180
ac dec 40 1k 10g
let tv_dm = -(v(oap) - v(oan)) / (v(outp) - v(outn))
* run 2: differential current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
alter @iprbn[acphase] = 180
ac dec 40 1k 10g
let ti_dm = (2 + i(vprbp) - i(vprbn)) / (-(i(vprbp) - i(vprbn)))
let t_dm = ({ac1.tv_dm} * ti_dm - 1) / ({ac1.tv_dm} + ti_dm + 2)
* run 3: common-mode voltage injection
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @iprbn[acphase] = 0
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
alter @vprbn[acphase] = 0
ac dec 40 1k 10g
let tv_cm = -(v(oap) + v(oan)) / (v(outp) + v(outn))
* run 4: common-mode current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 40 1k 10g
let ti_cm = (2 + i(vprbp) + i(vprbn)) / (-(i(vprbp) + i(vprbn)))
let t_cm = ({ac3.tv_cm} * ti_cm - 1) / ({ac3.tv_cm} + ti_cm + 2)
let t_dm = {ac2.t_dm}

* Magnitude and continuous phase
let f = real(frequency)
let ldb = db(t_dm)
let lph = 180/pi * cph(t_dm)
let cdb = db(t_cm)
let cph_ = 180/pi * cph(t_cm)
let np = length(f)
let ph_lf = lph[0]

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
let ngr = 0
let grm = 0
let k = 1
while k < np
  if ngr = 0
    if (lph[k-1] > -180 and lph[k] <= -180) or (lph[k-1] <= -180 and lph[k] > -180)
      let w = (lph[k-1] + 180) / (lph[k-1] - lph[k])
      let grm = ldb[k-1] + w * (ldb[k] - ldb[k-1])
      let ngr = 1
    end
  end
  let k = k + 1
end

* Find the common-mode crossing
let ncc = 0
let cpm_min = 1e9
let cugf = 0
let k = 1
while k < np
  if (cdb[k-1] > 0 and cdb[k] <= 0) or (cdb[k-1] <= 0 and cdb[k] > 0)
    let w = cdb[k-1] / (cdb[k-1] - cdb[k])
    let fx = exp(ln(f[k-1]) + w * (ln(f[k]) - ln(f[k-1])))
    let phx = cph_[k-1] + w * (cph_[k] - cph_[k-1])
    let ncc = ncc + 1
    let pmx = 180 + phx
    let pmx = pmx - 360 * floor((pmx + 180) / 360)
    if pmx < cpm_min
      let cpm_min = pmx
    end
    let cugf = fx
  end
  let k = k + 1
end

* Print figures
meas ac lg_10meg_db find ldb at=10meg
meas ac lg_1meg_db find ldb at=1meg
let lg_dc_db = ldb[0]
let cm_lg_dc_db = cdb[0]
let crossings = ncross
let lf_phase_deg = ph_lf
print lg_dc_db lf_phase_deg crossings cm_lg_dc_db
* A loop that never reaches 0 dB prints no margin, so the rows read it as missing.
if ncross > 0
  let pm_deg = pm_min
  let ugf_mhz = ugf / 1e6
  print pm_deg ugf_mhz
else
  echo "no 0 dB crossing of the differential loop gain: pm_deg and ugf_mhz not defined"
end
if ngr > 0
  let gain_reduction_margin_db = grm
  let gain_margin_db = -grm
  print gain_reduction_margin_db gain_margin_db
else
  echo "the differential loop phase never passes -180 deg up to 10 GHz: no gain-reduction margin"
end
if ncc > 0
  let cm_pm_deg = cpm_min
  let cm_ugf_mhz = cugf / 1e6
  print cm_pm_deg cm_ugf_mhz
else
  echo "no 0 dB crossing of the common-mode loop gain: cm_pm_deg not defined"
end
wrdata stb_wide_loops.txt ldb lph cdb cph_
.endc
.end
