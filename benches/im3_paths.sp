* im3_paths: two-tone IM3 with the OTA's feedforward path held

* The TIA of stitia.spice, with s3's ff gates held at o1's operating point (1 GOhm, 1 F)
.subckt stitia_main vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
xbias vdd vss ibias nb pb ndac pdac ncmp bias
xs1 vdd vss inp inn o1p o1n pb ota_s1
xs2 vdd vss o1p o1n o2p o2n ota_s2
xs3 vdd vss o2p o2n g1p g1n outp outn cmc nb ota_s3
rg1p g1p o1p 1g
rg1n g1n o1n 1g
cg1p g1p 0 1
cg1n g1n 0 1
xdda vdd vss outp outn vcm cmc nb cmfb_dda
xdac vdd vss inp inn d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcomp vdd vss outp outn clk cmp_en cmp ncmp offset_comp
xrfp outp inp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfn outn inn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfp inp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcfn inn outn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcinp cinp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xcinn cinn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xrinp inp cinp sky130_fd_pr__res_generic_po w=2 l=2
xrinn inn cinn sky130_fd_pr__res_generic_po w=2 l=2
.ends stitia_main

* Tone amplitude, 50 uA peak (150 uA for the slope run)
.param amp = 50u

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* Source, 500 Ohm a side
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500

* Tones at 10 and 19 MHz, out of inn and into inp
iac inn inp dc 0 ac 1
i10 inn inp dc 0 sin(0 {amp} 10meg 0 0 0)
i19 inn inp dc 0 sin(0 {amp} 19meg 0 0 0)

* Next stage
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p

* Logic pins: code 32, comparator off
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

xtia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia_main

* Tolerances as in the im3 testbench
.options reltol=1e-6 vntol=1e-9 abstol=1e-12 method=trap
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Transimpedance, 1 to 19 MHz
ac lin 19 1meg 19meg
let ztmag = mag(v(outp) - v(outn))
wrdata zt.txt ztmag
meas ac zt_1meg find ztmag at=1meg
let zt_1meg_kohm = zt_1meg / 1000
print zt_1meg_kohm

* Run both tones at 1x and 3x
tran 0.1n 4u 0 0.1n
let vod = v(outp) - v(outn)
linearize vod
wrdata tone_1x.txt vod

alterparam amp = 150u
reset
tran 0.1n 4u 0 0.1n
let vod = v(outp) - v(outn)
linearize vod
wrdata tone_3x.txt vod
.endc
.end
