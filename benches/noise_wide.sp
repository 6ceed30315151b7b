* noise_wide: differential output noise of the TIA in wide mode, 10 kHz to 10 MHz

.include $ROOT/spice/stitia_wide.spice
.option sparse

* Supply and references
vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vcm   vcm 0 0.5
x1 vdd 0 ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide stitia_wide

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

* Logic pins: code 32, comparator in reset, wide high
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
rwide wide hi 50

.control
set num_threads=1
* Check the operating point
* A failed operating point can come back from ngspice's transient fallback, unsettled, so the
* run stops unless the outputs, virtual grounds and supply current are in range.
op
if length(v(outp)) < 1
  echo "ERROR: noise operating point failed"
  quit 1
end
let vocm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let vicm = (v(inp) + v(inn)) / 2
let idd_ma = -i(vdd) * 1e3
print vocm vod vicm v(inp) v(inn) idd_ma
if abs(vocm - 0.5) > 0.15 | abs(vod) > 0.2 | abs(vicm - 0.5) > 0.1 | idd_ma < 0.5 | idd_ma > 5
  echo "ERROR: noise operating point out of range (outputs, virtual grounds or supply current)"
  quit 1
end

* Sweep linearly, because a logarithmic sweep stops short of 10 MHz
noise v(outp,outn) iin lin 2000 10k 10meg 1

* Print density and total
setplot noise1
let f100k = 100e3
let ix = 0
while frequency[ix] < f100k
  let ix = ix + 1
end
let dens = onoise_spectrum[ix] * 1e9
echo "noise_in_nv = $&dens"

* Integrate the total spectrum here
* ngspice integrates each source on its own, and a source whose density has a deep notch (a
* common-mode node whose path to the output cancels near 9 MHz) overflows to nan, which makes
* onoise_total nan. The linear 5 kHz grid integrates the smooth total closely.
let s2 = onoise_spectrum * onoise_spectrum
let cum = integ(s2)
let spectrum_total = sqrt(cum[length(cum) - 1])
let vn = spectrum_total * 1e6
echo "noise_uvrms = $&vn"
setplot noise2
print all > noise_contrib.txt
echo "spectrum_total = $&noise1.spectrum_total" >> noise_contrib.txt
.endc
.end
