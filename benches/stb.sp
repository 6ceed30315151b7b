* stb: differential and common-mode loop gain of the TIA (rows loop_gain_10meg, phase_margin,
* cm_phase_margin)
*
* What it runs: Tian's double injection (a series voltage probe and a shunt current probe at one
* point of the loop, four .ac runs) at the OTA outputs of the real TIA netlist, stitia_open of
* spice/stitia.spice, every block as transistors, at the operating point. The probes sit between
* the OTA outputs (oap, oan: the driving side) and the TIA outputs (outp, outn: Rf, Cf, the
* next-stage load, cmfb_dda and the comparator). Runs 1-2 inject in antiphase (differential
* loop), runs 3-4 in phase (common-mode loop through cmfb_dda). The DC of every probe is 0, so
* the operating point is that of the closed TIA.
*
* Loop shape, shape (a) of the plan: -20 dB/decade from the output node to the crossing, with
* the zeros of s1 (Rc-Cc) and of the feedback path (Rin-Cin) placed at the crossing.
* Phase budget at tt, 27 C (poles and zeros estimated from the operating point of benches/op.sp
* and the cells' values; the sum is checked by this deck's own reading):
*   poles:  s1: r_out1 Cc = 13 kOhm x 7.6 pF: 1.6 MHz
*           output node: Cf in series with Cin plus 1 pF through Rf+Rs || 10 kOhm || s3's ro:
*           about 3 MHz
*           s2: (Rb2 || ro) x (s3's PMOS gate and drains) = 6 kOhm x 0.35 pF: about 75 MHz
*           Rin's pole, Rin x (Cin in series with Cf) = 50 Ohm x 25.7 pF: 125 MHz
*           s1 above its zero: Rc x C_L1 = 560 Ohm x about 1 pF: about 280 MHz
*   zeros:  s1: 1/(2 pi Rc Cc) = 1/(2 pi 560 Ohm 7.6 pF): 38 MHz
*           feedback path: 1/(2 pi Rin Cin) = 1/(2 pi 50 Ohm 130 pF): 25 MHz
*   At the crossing (44 MHz): -86 (output node) -88 (s1's pole) +49 (s1's zero) +60 (Rin's
*   zero) -19 (Rin's pole) -30 (s2) -9 (s1 above its zero) = -123 deg from these alone: a
*   margin near 57 deg. The deck reads 73 deg: the ff path (in phase with the main path within
*   25 deg at the crossing, benches/ota_ac.sp) and the output node's resistive part add the rest.
*   At the fast corner both zeros move up (resistors and capacitors low) and the margin falls to
*   61 deg (85 C); at slow they move down and it stays above 80 deg.
*   The loop falls at 40 dB/decade only between 2 and about 20 MHz, where its phase stays above
*   -126 deg at tt (-131 at fast); the phase passes -180 deg near 290 MHz, 11 dB below 0 dB
*   (gain margin).
* Figures (name = number): lg_10meg_db, pm_deg (the smallest margin over every 0 dB crossing),
* ugf_mhz (the highest crossing), crossings (number of 0 dB crossings of |L|),
* gain_reduction_margin_db (|L| in dB where the phase first passes -180 deg; negative when that
* lies above the crossing, positive when the loop is conditionally stable there), cm_pm_deg;
* also lg_1meg_db, lg_dc_db and cm_lg_dc_db, cm_ugf_mhz for the datasheet.
* The loop-gain formula is tested around a linear stand-in of known loop gain:
* tests/stb_test.tcl (the very control section below, on tests/cases/stb_standin.spice).

.include $ROOT/spice/stitia.spice

* Supply, the 10 uA bias reference, and the 0.5 V vcm reference (gates only). ibias_ua lets a
* run lower the bias current (signoff sim ... stb --at ibias_ua=3,5: design-review R7).
.param ibias_ua = 10
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias_ua * 1u}
vcmr vcm 0 0.5

* The source: 1 kOhm differential, 500 Ohm a side to a 0.5 V bench node
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500

* The next stage: 10 kOhm to its 0.5 V virtual ground and 1 pF a side
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p

* Logic pins through 50 Ohm: DAC at mid code (d5 only), comparator held off, clock low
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

xtia vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia_open

* Tian's probes, one a side: a series voltage source from the OTA output (oa*) to the TIA
* output (out*), and a current source into the OTA output. Their AC values are set per run.
vprbp outp oap dc 0 ac 0
vprbn outn oan dc 0 ac 0
iprbp 0 oap dc 0 ac 0
iprbn 0 oan dc 0 ac 0

.control
set num_threads=1
op
* ---- The loop-gain measurement (Tian / Middlebrook), per mode m = differential or common:
* Run V (voltage injection, v(out) - v(oa) = vinj):   Tv = -v_m(oa) / v_m(out)
*   (the signal at the TIA side goes round the loop and comes back at the OTA side).
* Run I (current injection into oa, probes' V = 0): the injected current splits into
*   i_f = -i(vprb) into the TIA side and i_r = iinj + i(vprb) into the OTA side, and
*   Ti = i_r / i_f.
* Middlebrook's combination, exact for one loop through the probe point:
*   1/(1+T) = 1/(1+Tv) + 1/(1+Ti)   =>   T = (Tv Ti - 1) / (Tv + Ti + 2).
* T is the return ratio: real and positive at low frequency for negative feedback, so the
* phase margin is 180 + phase(T) where |T| = 1. Differential: the two sides in antiphase, the
* differences of the side quantities; common mode: in phase, their sums.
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

* ---- Reading the curves. Magnitude in dB, continuous phase in degrees from 1 kHz.
let f = real(frequency)
let ldb = db(t_dm)
let lph = 180/pi * cph(t_dm)
let cdb = db(t_cm)
let cph_ = 180/pi * cph(t_cm)
let np = length(f)
* A loop that does not start real and positive (a swapped sign, a dead loop) is reported:
* its phase at 1 kHz is printed and the margins below then read it as it is.
let ph_lf = lph[0]
* Every 0 dB crossing of |L|: count them; phase margin at each (log-frequency interpolation),
* keep the smallest; ugf is the highest crossing.
let ncross = 0
let pm_min = 1e9
let ugf = 0
let k = 1
while k < np
  if (ldb[k-1] > 0 and ldb[k] <= 0) or (ldb[k-1] <= 0 and ldb[k] > 0)
    let w = ldb[k-1] / (ldb[k-1] - ldb[k])
    let fx = exp(ln(f[k-1]) + w * (ln(f[k]) - ln(f[k-1])))
    let phx = lph[k-1] + w * (lph[k] - lph[k-1])
*   margin folded into (-180, 180]: a loop of the wrong sign reads negative, never 180 + 90
    let pmx = 180 + phx
    let pmx = pmx - 360 * floor((pmx + 180) / 360)
    let ncross = ncross + 1
    if pmx < pm_min
      let pm_min = pmx
    end
    let ugf = fx
  end
  let k = k + 1
end
* First passage of the phase through -180 deg (either way), and |L| there.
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
* Common-mode loop: its 0 dB crossing (the highest) and margin there.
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
meas ac lg_10meg_db find ldb at=10meg
meas ac lg_1meg_db find ldb at=1meg
let lg_dc_db = ldb[0]
let cm_lg_dc_db = cdb[0]
let crossings = ncross
let lf_phase_deg = ph_lf
print lg_dc_db lf_phase_deg crossings cm_lg_dc_db
* A loop that never reaches 0 dB has no margin to print: the figures are then left out, so that
* the rows read them as missing (a check that cannot run fails).
if ncross > 0
  let pm_deg = pm_min
  let ugf_mhz = ugf / 1e6
  print pm_deg ugf_mhz
else
  echo "no 0 dB crossing of the differential loop gain: pm_deg and ugf_mhz not defined"
end
if ngr > 0
  let gain_reduction_margin_db = grm
  print gain_reduction_margin_db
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
wrdata stb_loops.txt ldb lph cdb cph_
.endc
.end
