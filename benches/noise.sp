* noise: differential output noise of the whole TIA, 10 kHz to 2.5 MHz (.noise)
*
* stitia (spice/stitia.spice, every block as transistors) with
*   source: the mixer's 1 kOhm differential source as 500 Ohm a side to a 0.5 V bench node
*           (ideal resistors: noisy in .noise), driven by a differential bench current source,
*           the .noise input;
*   load:   the next stage, 10 kOhm to 0.5 V and 1 pF on each output;
*   DAC at mid code (d5 high, d4..d0 low), comparator held in reset (cmp_en and clk low), each
*   digital pin through 50 Ohm; 10 uA into ibias; vcm 0.5 V.
* Output: V(outp, outn), integrated over a linear sweep 10 kHz - 2.5 MHz (a logarithmic sweep
* ends short of 2.5 MHz: tests/rnoise.sp, which checks this integration against 4kTR).
* The operating point must hold before the noise runs: outputs and virtual grounds near 0.5 V and
* the supply current in range, or the run stops with an error (a failed operating point may
* otherwise come from ngspice's transient fallback, unsettled).
* Prints: noise_uvrms (integrated output noise, uV rms), noise_in_nv (its in-band density at
* 100 kHz, nV/rtHz) and, through benches/noise_contrib.tcl (post), each group's integrated
* contribution (source, Rf, OTA stage by stage, DDA, DAC, bias, Rin and Cin, comparator) and the
* largest single devices, in uV rms.
* Budget at tt (architecture section 3): 41 uV: source 22.8, Rf 11.4, OTA 31.6, DAC 5, Rin 4,
* CMFB and bias 5. Limit 70 uV at every corner and -40, 27, 85 C; stretch 45 uV.

.include $ROOT/spice/stitia.spice
.option sparse

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vcm   vcm 0 0.5
x1 vdd 0 ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

* source: 500 Ohm a side to 0.5 V, differential current (the .noise input)
vsrc  src 0 0.5
rsp   inp src 500
rsn   inn src 500
iin   inn inp dc 0 ac 1

* next stage
vld   vld 0 0.5
rlp   outp vld 10k
rln   outn vld 10k
clp   outp 0 1p
cln   outn 0 1p

* digital pins through 50 Ohm: code 32, comparator in reset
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
* limits wide enough for the CM loop's own error, tight enough to catch an unsettled state
if abs(vocm - 0.5) > 0.15 | abs(vod) > 0.2 | abs(vicm - 0.5) > 0.1 | idd_ma < 0.5 | idd_ma > 5
  echo "ERROR: noise operating point out of range (outputs, virtual grounds or supply current)"
  quit 1
end

noise v(outp,outn) iin lin 1000 10k 2.5meg 1
* noise1: spectra; noise2: integrated figures
setplot noise1
let f100k = 100e3
let ix = 0
while frequency[ix] < f100k
  let ix = ix + 1
end
let dens = onoise_spectrum[ix] * 1e9
echo "noise_in_nv = $&dens"
setplot noise2
let vn = onoise_total * 1e6
echo "noise_uvrms = $&vn"
print all > noise_contrib.txt
.endc
.end
