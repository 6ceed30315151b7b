* kick_wide: common-mode settling of the wide mode after a short common-mode kick

* No signal. A 2 uA, 100 ns current pulse into each input at 1 us disturbs the rgc's input CM
* loop, the servo and the TIA's CM loop together. The swings over the last 5 us of a 30 us run
* show a loop that does not settle, or one that starts to oscillate from its operating point.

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

* Kick into each input, 1 ns edges
ikp 0 inp pulse(0 2u 1u 1n 1n 100n 1)
ikn 0 inn pulse(0 2u 1u 1n 1n 100n 1)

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

.save v(outp) v(outn) v(inp) v(inn) v(xtia.x1.vgp) v(xtia.x1.vgn) v(xtia.x1.rinp) v(xtia.x1.rinn)

.control
set num_threads=1
tran 5n 30u 0 5n
let vgcm = (v(xtia.x1.vgp) + v(xtia.x1.vgn)) / 2
let rgccm = (v(xtia.x1.rinp) + v(xtia.x1.rinn)) / 2
let incm = (v(inp) + v(inn)) / 2
let outcm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)

* Read the levels before the kick, the kick's peak, and the swings at the end
let sentinel = 1e99
let vg0 = sentinel
let vgkmax = sentinel
let vgkmin = sentinel
let vgmax = sentinel
let vgmin = sentinel
let rgmax = sentinel
let rgmin = sentinel
let inmax = sentinel
let inmin = sentinel
let ocmax = sentinel
let ocmin = sentinel
let odmax = sentinel
let odmin = sentinel
meas tran vg0 avg vgcm from=0.5u to=0.99u
meas tran vgkmax max vgcm from=1u to=2u
meas tran vgkmin min vgcm from=1u to=2u
meas tran vgmax max vgcm from=25u to=30u
meas tran vgmin min vgcm from=25u to=30u
meas tran rgmax max rgccm from=25u to=30u
meas tran rgmin min rgccm from=25u to=30u
meas tran inmax max incm from=25u to=30u
meas tran inmin min incm from=25u to=30u
meas tran ocmax max outcm from=25u to=30u
meas tran ocmin min outcm from=25u to=30u
meas tran odmax max vod from=25u to=30u
meas tran odmin min vod from=25u to=30u
let allm = vector(13)
let allm[0] = vg0
let allm[1] = vgkmax
let allm[2] = vgkmin
let allm[3] = vgmax
let allm[4] = vgmin
let allm[5] = rgmax
let allm[6] = rgmin
let allm[7] = inmax
let allm[8] = inmin
let allm[9] = ocmax
let allm[10] = ocmin
let allm[11] = odmax
let allm[12] = odmin
if vecmax(abs(allm)) > 1e98
  echo "kick_wide: a measure failed"
  quit 1
end

* The kick must reach the virtual grounds, or the end swings prove nothing.
let kick_vg_cm_mv = 1e3 * max(abs(vgkmax - vg0), abs(vgkmin - vg0))
if kick_vg_cm_mv < 0.1
  echo "kick_wide: the kick moved the virtual grounds' CM by less than 0.1 mV"
  quit 1
end

* Print figures
let vg_cm_pkpk_mv = 1e3 * (vgmax - vgmin)
let rgc_cm_pkpk_mv = 1e3 * (rgmax - rgmin)
let in_cm_pkpk_mv = 1e3 * (inmax - inmin)
let out_cm_pkpk_mv = 1e3 * (ocmax - ocmin)
let out_dm_pkpk_mv = 1e3 * (odmax - odmin)
print kick_vg_cm_mv vg_cm_pkpk_mv rgc_cm_pkpk_mv in_cm_pkpk_mv out_cm_pkpk_mv out_dm_pkpk_mv
.endc
.end
