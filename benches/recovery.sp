* recovery: blocker burst and recovery of the whole TIA

.include $ROOT/spice/stitia.spice

* supply, bias reference, vcm reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* source: 500 Ohm a side to a 0.5 V bench node
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500

* burst: 500 uA peak at 10 and 19 MHz from 1 us to 3 us, out of inp and into inn
* Each tone is stopped by a copy of opposite sign that starts 2 us later (20 and 38 whole
* periods), so the drive is exactly zero after the burst and has no edge at either end.
ib10 inp inn sin(0 500u 10meg 1u)
ib10s inp inn sin(0 -500u 10meg 3u)
ib19 inp inn sin(0 500u 19meg 1u)
ib19s inp inn sin(0 -500u 19meg 3u)

* next stage: 10 kOhm to 0.5 V and 1 pF a side
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p

* logic pins through 50 Ohm: DAC at mid code, comparator off, clock low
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

.option method=gear
.tran 1n 8u 0 1n

.control
set num_threads=1
run

* write the trace for the post script
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
linearize vod vocm idd
set wr_singlescale
wrdata recovery_wave.txt vod vocm idd
.endc
.end
