* recovery: blocker burst on the whole TIA

.include $ROOT/spice/stitia.spice

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* Source, 500 Ohm a side
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500

* Burst, 500 uA peak at 10 and 19 MHz from 1 to 3 us
* Each tone is stopped by a copy of opposite sign 2 us later (20 and 38 whole periods). The
* drive is then zero after the burst and has no edge at either end.
ib10 inp inn sin(0 500u 10meg 1u)
ib10s inp inn sin(0 -500u 10meg 3u)
ib19 inp inn sin(0 500u 19meg 1u)
ib19s inp inn sin(0 -500u 19meg 3u)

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

* TIA
xtia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

* Transient
.option method=gear
.tran 1n 8u 0 1n

.control
set num_threads=1
run

* Write the trace
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
linearize vod vocm idd
set wr_singlescale
wrdata recovery_wave.txt vod vocm idd
.endc
.end
