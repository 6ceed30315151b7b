* rgc_track: the rgc's transconductances against its reference resistor

.include $ROOT/spice/stitia_wide.spice

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* Source, next stage and logic pins, as in ac_wide
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500
iin inn inp dc 0 ac 1
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p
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
op
if length(v(outp)) < 1
  echo "ERROR: rgc_track operating point failed"
  quit 1
end

* Print each transconductance times the reference resistor
* The band edge follows the product gm_cg gm_a of the CG and A's pair; it tracks the passives
* where both products stay flat.
let rref = @r.xtia.x1.xrgc.xrra.rbody[resistance] + @r.xtia.x1.xrgc.xrra.rhead[resistance]
let iref_ua = 1e6 * @m.xtia.x1.xrgc.xmra1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_ref_r = rref * @m.xtia.x1.xrgc.xmra1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_a_r = rref * @m.xtia.x1.xrgc.xmap.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_cg_r = rref * @m.xtia.x1.xrgc.xmcgp.msky130_fd_pr__nfet_03v3_nvt[gm]
let i_cg_ua = 1e6 * @m.xtia.x1.xrgc.xmcgp.msky130_fd_pr__nfet_03v3_nvt[id]
let product = gm_a_r * gm_cg_r
let rref_kohm = rref / 1000
print rref_kohm iref_ua gm_ref_r gm_a_r gm_cg_r i_cg_ua product

* Print each side's mirror gain and bias, for the spread over mismatch samples
let mirror_p = @m.xtia.x1.xrgc.xmop.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xtia.x1.xrgc.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]
let mirror_n = @m.xtia.x1.xrgc.xmon.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xtia.x1.xrgc.xmdn.msky130_fd_pr__pfet_01v8_lvt[id]
let i_cg_n_ua = 1e6 * @m.xtia.x1.xrgc.xmcgn.msky130_fd_pr__nfet_03v3_nvt[id]
let cm_in_mv = 1e3 * ((v(inp) + v(inn)) / 2 - 0.5)
let trim_ua = 1e6 * @m.xtia.x1.xrgc.xmvtp.msky130_fd_pr__nfet_01v8[id]
print mirror_p mirror_n i_cg_n_ua cm_in_mv trim_ua

* Read the transimpedance at 1 MHz
ac lin 1 1meg 1meg
let zt_kohm = mag(v(outp) - v(outn)) / 1000
print zt_kohm
.endc
.end
