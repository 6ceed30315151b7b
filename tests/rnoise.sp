* rnoise: integrated .noise of resistors against 4kTR

.option sparse

* One-ports A, B and C
* A is Rf's device, B an ideal 2 kOhm and C the ideal 2 kOhm in parallel with 80 pF.
ia 0 na dc 1u ac 1
xra na 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
ib 0 nb dc 1u ac 1
rb nb 0 2k
ic 0 nc dc 1u ac 1
rc nc 0 2k
cc nc 0 80p

* Temperature as a node voltage
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg

.control
set num_threads=1
op
if length(v(na)) < 1
  echo "ERROR: rnoise operating point failed"
  quit 1
end

* Expected figures from R and T
* Every corner and temperature gets its own answer, because R and T are read from the run.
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


* Integrate each one-port
noise v(na) ia lin 1000 10k 2.5meg 1
let vn = onoise_total * 1e6
set vn_kit = "$&vn"
noise v(nb) ib lin 1000 10k 2.5meg 1
let vn = onoise_total * 1e6
set vn_ideal = "$&vn"
noise v(nc) ic lin 1000 10k 2.5meg 1
let vn = onoise_total * 1e6
set vn_rc = "$&vn"


* Compare with the formulas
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
