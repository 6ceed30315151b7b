* im3_wide: two-tone out-of-band linearity of the TIA in wide mode

.include $ROOT/spice/stitia_wide.spice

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

* Tones at 30 and 59 MHz, out of inn and into inp
iac inn inp dc 0 ac 1
i30 inn inp dc 0 sin(0 {amp} 30meg 0 0 0)
i59 inn inp dc 0 sin(0 {amp} 59meg 0 0 0)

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

* Tighten the tolerances well below the defaults, because the product lies about 100 dB under
* the tones. The floor of these settings is tested around a linear stand-in.
.options reltol=1e-6 vntol=1e-9 abstol=1e-12 method=trap
.save v(outp) v(outn) v(inp) v(inn)
.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Check the operating point
* At these tolerances Newton's method does not settle the switched capacitors' floating plates
* (cfp, cinp in wide mode, held only by the off switches' leakage), so ngspice takes its transient
* operating point. The run goes on only if the outputs and inputs sit near 0.5 V.
op
let vocm = (v(outp) + v(outn)) / 2
let vicm = (v(inp) + v(inn)) / 2
print vocm vicm
if abs(vocm - 0.5) > 0.15 | abs(vicm - 0.5) > 0.1
  echo "ERROR: im3_wide operating point out of range"
  quit 1
end

* Transimpedance, 1 to 59 MHz
ac lin 59 1meg 59meg
let ztmag = mag(v(outp) - v(outn))
wrdata zt.txt ztmag
meas ac zt_1meg find ztmag at=1meg
let zt_1meg_kohm = zt_1meg / 1000
print zt_1meg_kohm

* Run both tones at 1x
* The post script reads 1 us after 1 us of settling (-start 1e-6), 0.5 us less than the narrow
* deck, because the filter and the loops settle within 0.3 us. Keep the step at 0.1 ns: at
* 0.2 ns the floor around the linear stand-in rises from -143 to -105 dBc at these tones.
tran 0.1n 2u 0 0.1n
let vod = v(outp) - v(outn)
linearize vod
wrdata tone_1x.txt vod

* Repeat at 3x at tt only
* The slope is printed and read by no row, and the narrow deck's reads 1.98 to 2.12 dB/dB at
* every corner.
if abs(supply - 1.8) < 1e-6
  alterparam amp = 150u
  reset
  tran 0.1n 2u 0 0.1n
  let vod = v(outp) - v(outn)
  linearize vod
  wrdata tone_3x.txt vod
  echo 1x 3x > runs.txt
else
  echo 1x > runs.txt
end
.endc
.end
