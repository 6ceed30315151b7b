* curves: transimpedance and output noise density of the TIA for the datasheet

.include $ROOT/spice/stitia.spice
.option sparse

* Supply and references
vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vcm   vcm 0 0.5
x1 vdd 0 ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

* Source, 500 Ohm a side
vsrc  src 0 0.5
rsp   inp src 500
rsn   inn src 500
iin   inn inp dc 0 ac 1

* Next stage
vld   vld 0 0.5
rlp   outp vld 10k
rln   outn vld 10k
clp   outp 0 1p
cln   outn 0 1p

* Logic pins: code 32, comparator in reset
vhi   hi 0 {vdd}
rd5 d5 hi 50
rd4 d4 0 50
rd3 d3 0 50
rd2 d2 0 50
rd1 d1 0 50
rd0 d0 0 50
rclk  clk 0 50
ren   cmp_en 0 50
ccmp  cmp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Check the operating point
op
if length(v(outp)) < 1
  echo "ERROR: curves operating point failed"
  quit 1
end
let vocm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let vicm = (v(inp) + v(inn)) / 2
let idd_ma = -i(vdd) * 1e3
print vocm vod vicm idd_ma
if abs(vocm - 0.5) > 0.15 | abs(vod) > 0.2 | abs(vicm - 0.5) > 0.1 | idd_ma < 0.5 | idd_ma > 5
  echo "ERROR: curves operating point out of range (outputs, virtual grounds or supply current)"
  quit 1
end

* Sweep the transimpedance
ac dec 20 1k 1g
let zt_ohm = mag(v(outp) - v(outn))
wrdata zt_curve.txt zt_ohm
let zt_1k_kohm = zt_ohm[0] / 1e3
let f = real(frequency)
let np = length(f)
let target = zt_ohm[0] / sqrt(2)
let k = 1
let f3 = 0
while k < np
  if f3 = 0
    if zt_ohm[k] < target
      let w = (zt_ohm[k-1] - target) / (zt_ohm[k-1] - zt_ohm[k])
      let f3 = exp(ln(f[k-1]) + w * (ln(f[k]) - ln(f[k-1])))
    end
  end
  let k = k + 1
end
if f3 = 0
  echo "ERROR: the transimpedance never falls 3 dB below its 1 kHz value"
  quit 1
end
let zt_3db_mhz = f3 / 1e6
print zt_1k_kohm zt_3db_mhz

* Sweep the output noise
noise v(outp,outn) iin dec 20 1k 100meg 1
setplot noise1
wrdata noise_curve.txt onoise_spectrum
let ix = 0
while frequency[ix] < 99.9e3
  let ix = ix + 1
end
let noise_100k_nv = onoise_spectrum[ix] * 1e9
print noise_100k_nv
.endc
.end
