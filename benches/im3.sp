* im3: two-tone out-of-band linearity of the TIA

.include $ROOT/spice/stitia.spice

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

xtia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

* Tighten the tolerances well below the defaults, because the product lies about 100 dB under
* the tones. The floor of these settings is tested around a linear stand-in.
.options reltol=1e-6 vntol=1e-9 abstol=1e-12 method=trap
.save v(outp) v(outn)
.csparam supply = {vdd}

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

* Run both tones at 1x
* The post script reads 1 us after 1.5 us of settling. With 1 us of settling the figure still
* moves by 0.25 dB at slow, -40 C.
tran 0.2n 2.5u 0 0.2n
let vod = v(outp) - v(outn)
linearize vod
wrdata tone_1x.txt vod

* Repeat at 3x at tt only
* The slope is printed and read by no row. It reads 1.98 to 2.12 dB/dB at every corner, so the
* three temperatures of tt show it.
if abs(supply - 1.8) < 1e-6
  alterparam amp = 150u
  reset
  tran 0.2n 2.5u 0 0.2n
  let vod = v(outp) - v(outn)
  linearize vod
  wrdata tone_3x.txt vod
  echo 1x 3x > runs.txt
else
  echo 1x > runs.txt
end
.endc
.end
