* noise_ends: differential output noise, 10 kHz to 2.5 MHz, with the DAC at codes 0 and 63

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

* Logic pins: every bit from vcode (code 0, then 63), comparator in reset
vcode dcode 0 0
rd5 d5 dcode 50
rd4 d4 dcode 50
rd3 d3 dcode 50
rd2 d2 dcode 50
rd1 d1 dcode 50
rd0 d0 dcode 50
rclk  clk 0 50
ren   cmp_en 0 50
ccmp  cmp 0 5f

.control
set num_threads=1
op
let vhigh = v(vdd)
set vhigh = $&vhigh

foreach code 0 63
  * Raise every bit for code 63
  if $code = 63
    alter vcode dc = $vhigh
    op
  end

  * Check the operating point
  * A failed operating point can come back from ngspice's transient fallback, unsettled, so the
  * run stops unless the outputs, virtual grounds and supply current are in range.
  if length(v(outp)) < 1
    echo "ERROR: noise_ends operating point failed at code $code"
    quit 1
  end
  let vocm = (v(outp) + v(outn)) / 2
  let vod = v(outp) - v(outn)
  let vicm = (v(inp) + v(inn)) / 2
  let idd_ma = -i(vdd) * 1e3
  let vd0 = v(d0)
  print vocm vod vicm vd0 idd_ma
  if abs(vocm - 0.5) > 0.15 | abs(vod) > 0.2 | abs(vicm - 0.5) > 0.1 | idd_ma < 0.5 | idd_ma > 5
    echo "ERROR: noise_ends operating point out of range at code $code"
    quit 1
  end

  * Sweep linearly, because a logarithmic sweep stops short of 2.5 MHz
  noise v(outp,outn) iin lin 1000 10k 2.5meg 1

  * Print the density at 10 kHz and the total
  setplot previous
  let dens = onoise_spectrum[0] * 1e9
  echo "noise_code{$code}_10k_nv = $&dens"
  setplot next
  let vn = onoise_total * 1e6
  echo "noise_code{$code}_uvrms = $&vn"
  print all > noise_code{$code}.txt
end
.endc
.end
