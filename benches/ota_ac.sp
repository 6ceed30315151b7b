* ota_ac: the OTA's main and feedforward paths apart, TIA load, open loop

.include $ROOT/spice/stitia.spice

* Supply and references
* One bias cell serves the three copies.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5
xbias vdd vss ibias nb pb ndac pdac ncmp bias
vsrc src 0 0.5
vnx nx 0 0.5

* Open-loop drive, 1 V differential
vip ip 0 dc 0.5 ac 0.5
vin in 0 dc 0.5 ac 0.5 180

* Logic pins: code 32, comparators off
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

* Copy a: the whole OTA
xotaa vdd vss ip in opa ona cmca nb pb ota
* TIA load of copy a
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

* Copy m: main path alone
* s3's ff gates are held at o1's operating point through 1 GOhm and 1 F.
xs1m vdd vss ip in o1pm o1nm pb ota_s1
xs2m vdd vss o1pm o1nm o2pm o2nm ota_s2
xs3m vdd vss o2pm o2nm ffpm ffnm opm onm cmcm nb ota_s3
rffpm ffpm o1pm 1g
rffnm ffnm o1nm 1g
cffpm ffpm 0 1
cffnm ffnm 0 1
* TIA load of copy m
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

* Copy f: feedforward path alone
* s3's PMOS gates are held at o2's operating point the same way.
xs1f vdd vss ip in o1pf o1nf pb ota_s1
xs2f vdd vss o1pf o1nf o2pf o2nf ota_s2
xs3f vdd vss g2pf g2nf o1pf o1nf opf onf cmcf nb ota_s3
rg2pf g2pf o2pf 1g
rg2nf g2nf o2nf 1g
cg2pf g2pf 0 1
cg2nf g2nf 0 1
* TIA load of copy f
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

* Sweep the three copies
* The return ratio is -H_a beta, with beta read from copy a's own load, because the OTA inverts.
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

* Find the highest crossing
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

  * Compare the whole OTA with its main path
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
