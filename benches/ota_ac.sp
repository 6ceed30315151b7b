* ota_ac: the OTA's main path alone and feedforward path alone, loaded as in the TIA
* (design-review R4: the ff transconductor must add in phase with the main path).
*
* What it runs: one .ac of three copies of the OTA, each with its own cmfb_dda (closed CM loop)
* and the TIA's own load on its outputs: Rf and Cf to a virtual-ground node that carries the
* source (500 Ohm to 0.5 V), Cin with Rin to ground and the offset DAC at mid code, plus the
* comparator (held off) and the next stage (10 kOhm to 0.5 V and 1 pF a side); the same kit
* devices and values as spice/stitia.spice. The inputs are driven open loop, 0.5 V common mode,
* 1 V differential AC; the bias cell serves all three copies.
*   copy a: the whole OTA (spice/ota.spice).
*   copy m: main path alone: s3's ff gates (its o1p, o1n pins) are held at o1's operating point
*           through 1 GOhm and grounded for AC by 1 F (bench elements), so only o1 -> s2 -> s3's
*           PMOS drives the output.
*   copy f: ff path alone: s3's PMOS gates (its o2p, o2n pins) are held the same way, so only
*           o1 -> the ff devices drive the output.
* The loop's crossing is where |H_a beta| = 1, with H_a = V(out)/V(in) of copy a and
* beta = V(vg)/V(out) of its own load (the return ratio is -H_a beta: the OTA inverts).
* Prints f_cross_mhz, main_phase_deg and ff_phase_deg (phases of H_m and H_f at the crossing,
* from their 1 kHz values, where the inverting main path reads 180 deg), their difference
* ff_main_phase_diff_deg (wrapped to +-180; within +-90 means the two paths add), the paths'
* gains main_db and ff_db there, and ota_dc_gain_db (H_a at 1 kHz).
* Both paths' phases are taken with the same continuous unwrapping from 1 kHz. ff_lift_deg and
* ff_lift_db are what the whole OTA (copy a) gains over the main path alone at the crossing.

.include $ROOT/spice/stitia.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5
xbias vdd vss ibias nb pb ndac pdac ncmp bias
vsrc src 0 0.5
vnx nx 0 0.5
* open-loop differential drive: 0.5 V CM, 1 V differential AC
vip ip 0 dc 0.5 ac 0.5
vin in 0 dc 0.5 ac 0.5 180
* logic pins through 50 Ohm: DAC at mid code (d5 only), comparators held off, clock low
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

* ---- copy a: the whole OTA
xotaa vdd vss ip in opa ona cmca nb pb ota
* TIA load of copy a (as spice/stitia.spice: Rf, Cf, Cin, Rin; source; next stage)
xrfpa opa vgpa vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfna ona vgna vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfpa vgpa opa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcfna vgna ona sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcinpa cipa vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xcinna cina vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xrinpa vgpa cipa sky130_fd_pr__res_generic_po w=2 l=2
xrinna vgna cina sky130_fd_pr__res_generic_po w=2 l=2
rspa vgpa src 500
rsna vgna src 500
rlpa opa nx 10k
rlna ona nx 10k
clpa opa 0 1p
clna ona 0 1p
xddaa vdd vss opa ona vcm cmca nb cmfb_dda
xdaca vdd vss vgpa vgna d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcompa vdd vss opa ona clk cmp_en cmpa ncmp offset_comp
ccmpa cmpa 0 5f

* ---- copy m: main path alone (s3's ff gates held at o1's operating point, AC grounded)
xs1m vdd vss ip in o1pm o1nm pb ota_s1
xs2m vdd vss o1pm o1nm o2pm o2nm ota_s2
xs3m vdd vss o2pm o2nm ffpm ffnm opm onm cmcm nb ota_s3
rffpm ffpm o1pm 1g
rffnm ffnm o1nm 1g
cffpm ffpm 0 1
cffnm ffnm 0 1
* TIA load of copy m (as spice/stitia.spice: Rf, Cf, Cin, Rin; source; next stage)
xrfpm opm vgpm vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfnm onm vgnm vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfpm vgpm opm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcfnm vgnm onm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcinpm cipm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xcinnm cinm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xrinpm vgpm cipm sky130_fd_pr__res_generic_po w=2 l=2
xrinnm vgnm cinm sky130_fd_pr__res_generic_po w=2 l=2
rspm vgpm src 500
rsnm vgnm src 500
rlpm opm nx 10k
rlnm onm nx 10k
clpm opm 0 1p
clnm onm 0 1p
xddam vdd vss opm onm vcm cmcm nb cmfb_dda
xdacm vdd vss vgpm vgnm d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcompm vdd vss opm onm clk cmp_en cmpm ncmp offset_comp
ccmpm cmpm 0 5f

* ---- copy f: ff path alone (s3's PMOS gates held at o2's operating point, AC grounded)
xs1f vdd vss ip in o1pf o1nf pb ota_s1
xs2f vdd vss o1pf o1nf o2pf o2nf ota_s2
xs3f vdd vss g2pf g2nf o1pf o1nf opf onf cmcf nb ota_s3
rg2pf g2pf o2pf 1g
rg2nf g2nf o2nf 1g
cg2pf g2pf 0 1
cg2nf g2nf 0 1
* TIA load of copy f (as spice/stitia.spice: Rf, Cf, Cin, Rin; source; next stage)
xrfpf opf vgpf vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfnf onf vgnf vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfpf vgpf opf sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcfnf vgnf onf sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcinpf cipf vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xcinnf cinf vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xrinpf vgpf cipf sky130_fd_pr__res_generic_po w=2 l=2
xrinnf vgnf cinf sky130_fd_pr__res_generic_po w=2 l=2
rspf vgpf src 500
rsnf vgnf src 500
rlpf opf nx 10k
rlnf onf nx 10k
clpf opf 0 1p
clnf onf 0 1p
xddaf vdd vss opf onf vcm cmcf nb cmfb_dda
xdacf vdd vss vgpf vgnf d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcompf vdd vss opf onf clk cmp_en cmpf ncmp offset_comp
ccmpf cmpf 0 5f

.control
set num_threads=1
op
let out_dm_a_mv = (v(opa) - v(ona)) * 1e3
print out_dm_a_mv
ac dec 40 1k 10g
let f = real(frequency)
let ha = v(opa) - v(ona)
let hm = v(opm) - v(onm)
let hf = v(opf) - v(onf)
let beta = (v(vgpa) - v(vgna)) / ha
let ldb = db(ha * beta)
let pha = 180/pi * cph(ha)
let phm = 180/pi * cph(hm)
let phf = 180/pi * cph(hf)
let np = length(f)
* the highest 0 dB crossing of |H_a beta|
let fc = 0
let ic = 0
let k = 1
while k < np
  if (ldb[k-1] > 0 and ldb[k] <= 0)
    let fc = f[k]
    let ic = k
  end
  let k = k + 1
end
let ota_dc_gain_db = db(ha[0])
print ota_dc_gain_db
if ic > 0
  let w = ldb[ic-1] / (ldb[ic-1] - ldb[ic])
  let f_cross_mhz = exp(ln(f[ic-1]) + w * (ln(f[ic]) - ln(f[ic-1]))) / 1e6
  let main_phase_deg = phm[ic-1] + w * (phm[ic] - phm[ic-1])
  let ff_phase_deg = phf[ic-1] + w * (phf[ic] - phf[ic-1])
  let d = ff_phase_deg - main_phase_deg
  let d = d - 360 * floor((d + 180) / 360)
  let ff_main_phase_diff_deg = d
  let main_db = db(hm[ic-1]) + w * (db(hm[ic]) - db(hm[ic-1]))
  let ff_db = db(hf[ic-1]) + w * (db(hf[ic]) - db(hf[ic-1]))
  print f_cross_mhz main_phase_deg ff_phase_deg ff_main_phase_diff_deg main_db ff_db

  * what the ff path adds to the whole OTA at the crossing
  let whole_phase_deg = pha[ic-1] + w * (pha[ic] - pha[ic-1])
  let e = whole_phase_deg - main_phase_deg
  let e = e - 360 * floor((e + 180) / 360)
  let ff_lift_deg = e
  let ff_lift_db = db(ha[ic-1]) + w * (db(ha[ic]) - db(ha[ic-1])) - main_db
  print ff_lift_deg ff_lift_db
else
  echo "no 0 dB crossing of |H beta|: the phases at the crossing are not defined"
end
wrdata ota_paths.txt db(ha) pha db(hm) phm db(hf) phf
.endc
.end
