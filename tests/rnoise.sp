* rnoise: known answer for the integrated .noise figures of benches/noise.sp
*
* Three one-port networks, each fed by a noiseless AC current source and read as the open-circuit
* noise voltage, integrated by ngspice's .noise (its summary plot) on a linear sweep from 10 kHz to
* 2.5 MHz, the band and sweep of benches/noise.sp:
*   A. the kit's res_high_po w=1.41 l=7.5 (Rf's device, about 2 kOhm):  v^2 = 4 k T R (f2 - f1)
*   B. an ideal 2 kOhm resistor:                                     v^2 = 4 k T R (f2 - f1)
*   C. the ideal 2 kOhm in parallel with an ideal 80 pF (pole 0.995 MHz inside the band):
*        v^2 = (2 k T / (pi C)) (atan(2 pi f2 R C) - atan(2 pi f1 R C))
* R of A is read from the operating point (1 uA dc through it), T from the circuit (temper), so
* every corner and temperature has its own expected figure. At 27 C, 2 kOhm:
*   4kTR = 3.3151e-17 V^2/Hz (5.758 nV/rtHz); B 9.086 uV rms, A 9.097 uV rms (2005 Ohm at tt),
*   C 6.243 uV rms. Run at tt, 27 C, these read 1.000 each.
* A logarithmic sweep (dec 50 from 10 kHz) stops at its last whole point, 2.40 MHz, and reads 2.1%
* low here: that is why the noise bench sweeps linearly.
* Prints: r_kit_ohm, vn_kit_uvrms, vn_ideal_uvrms, vn_rc_uvrms and their ratios to the formulas,
* rnoise_ratio_kit, rnoise_ratio_ideal, rnoise_ratio_rc (rms ratios, 1 when right; a kit resistor
* that made no noise in .noise would read 0). The run stops with an error if a ratio is outside
* 0.98-1.02 or any figure is missing.

.option sparse
ia 0 na dc 1u ac 1
xra na 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
ib 0 nb dc 1u ac 1
rb nb 0 2k
ic 0 nc dc 1u ac 1
rc nc 0 2k
cc nc 0 80p
* the circuit's temperature in C, as a node voltage
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg

.control
set num_threads=1
op
if length(v(na)) < 1
  echo "ERROR: rnoise operating point failed"
  quit 1
end
* expected figures from the operating point: R of the kit resistor, T in kelvin
let r_kit_ohm = v(na) / 1u
let tk = v(ntemp) + 273.15
let kb = 1.380649e-23
let pi = 3.141592653589793
let f1 = 10e3
let f2 = 2.5e6
let ex_kit = sqrt(4 * kb * tk * r_kit_ohm * (f2 - f1)) * 1e6
let ex_r = sqrt(4 * kb * tk * 2000 * (f2 - f1)) * 1e6
let ex_rc = sqrt(2 * kb * tk / (pi * 80e-12) * (atan(2 * pi * f2 * 2000 * 80e-12) - atan(2 * pi * f1 * 2000 * 80e-12))) * 1e6
print r_kit_ohm tk ex_kit ex_r ex_rc
set r_kit = "$&r_kit_ohm"
set ex_kit = "$&ex_kit"
set ex_r = "$&ex_r"
set ex_rc = "$&ex_rc"

* integrated output noise (noise2, noise4, noise6: the summary plots)
noise v(na) ia lin 1000 10k 2.5meg 1
let vn = onoise_total * 1e6
set vn_kit = "$&vn"
noise v(nb) ib lin 1000 10k 2.5meg 1
let vn = onoise_total * 1e6
set vn_ideal = "$&vn"
noise v(nc) ic lin 1000 10k 2.5meg 1
let vn = onoise_total * 1e6
set vn_rc = "$&vn"

let rk = $vn_kit / $ex_kit
let ri = $vn_ideal / $ex_r
let rr = $vn_rc / $ex_rc
echo "vn_kit_uvrms = $vn_kit"
echo "vn_ideal_uvrms = $vn_ideal"
echo "vn_rc_uvrms = $vn_rc"
echo "rnoise_ratio_kit = $&rk"
echo "rnoise_ratio_ideal = $&ri"
echo "rnoise_ratio_rc = $&rr"
if rk < 0.98 | rk > 1.02 | ri < 0.98 | ri > 1.02 | rr < 0.98 | rr > 1.02
  echo "ERROR: integrated noise differs from its known answer"
  quit 1
end
.endc
.end
