* mode_sw: on resistance, off leakage and driver delay of the mode switches

* Supply and mode pin
* wide comes from a CMOS pin through 50 Ohm: low to 3 us, high to 9 us, then low again.
vdd  vdd 0 {vdd}
vws  ws  0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
rws  ws  wide 50

* Enable gate of the rgc
cen  en  0 50f

* Switch terminals
* Every terminal is held by its own source, in three phases: wide low (to 3.5 us), wide high
* (to 6.5 us) and wide high with the Cf switch's far side at 0 V (to 9 us). An on switch gets
* 1 mV across it at its working level (0.5 V or vss), about 50 uA of test current. An off switch
* gets 0.5 V across it: its far side at 0 V, or its capacitor plate at 0.5 V for a switch to vss.
* A plate with a tie to vss reads the tie in parallel with its off switch, as 0.5 V over its
* current. The Cf tie's output side is at 0 V in the third phase, so that it carries nothing there.
.param dv = 1m
vinp  inp  0 pwl(0 {0.5+dv} 3.5u {0.5+dv} 3.501u 0.5)
vinn  inn  0 pwl(0 {0.5+dv} 3.5u {0.5+dv} 3.501u 0.5)
vvgp  vgp  0 pwl(0 0.5 3.5u 0.5 3.501u 0 6.5u 0 6.501u 0.5)
vvgn  vgn  0 pwl(0 0.5 3.5u 0.5 3.501u 0 6.5u 0 6.501u 0.5)
vrinp rinp 0 pwl(0 0 3.5u 0 3.501u {0.5+dv})
vrinn rinn 0 pwl(0 0 3.5u 0 3.501u {0.5+dv})
vcfp  cfp  0 pwl(0 {0.5+dv} 3.5u {0.5+dv} 3.501u 0)
vcfn  cfn  0 pwl(0 {0.5+dv} 3.5u {0.5+dv} 3.501u 0)
vcinp cinp 0 pwl(0 {dv} 3.5u {dv} 3.501u 0.5)
vcinn cinn 0 pwl(0 {dv} 3.5u {dv} 3.501u 0.5)
vorp  orp  0 pwl(0 0.5 3.5u 0.5 3.501u {dv})
vorn  orn  0 pwl(0 0.5 3.5u 0.5 3.501u {dv})
voutp outp 0 pwl(0 0 3.5u 0 3.501u {dv} 6.5u {dv} 6.501u 0)
voutn outn 0 pwl(0 0 3.5u 0 3.501u {dv} 6.5u {dv} 6.501u 0)

xsw vdd 0 wide inp inn vgp vgn rinp rinn cfp cfn cinp cinn orp orn en outp outn mode_sw

.option method=gear
.tran 0.05n 10u 0 0.05n

.control
set num_threads=1
save v(wide) v(en) v(xsw.narrow) v(vdd) i(vdd)
save i(vinp) i(vinn) i(vvgp) i(vvgn) i(vrinp) i(vrinn) i(vcfp) i(vcfn)
save i(vcinp) i(vcinn) i(vorp) i(vorn) i(voutp) i(voutn)
run

* Read the sources in each phase
* A source's current is positive into its + node, so a source that drives a switch reads negative.
* Start every measure from a sentinel, so that a failed one cannot keep an old value.
let sentinel = 1e99
let vddm = sentinel
let inp1 = sentinel
let inn1 = sentinel
let cfp1 = sentinel
let cfn1 = sentinel
let cinp1 = sentinel
let cinn1 = sentinel
let rinp1 = sentinel
let rinn1 = sentinel
let orp1 = sentinel
let orn1 = sentinel
let dd1 = sentinel
let outp1 = sentinel
let outn1 = sentinel
meas tran vddm find v(vdd) at=2u
meas tran inp1 avg i(vinp) from=2u to=2.8u
meas tran inn1 avg i(vinn) from=2u to=2.8u
meas tran cfp1 avg i(vcfp) from=2u to=2.8u
meas tran cfn1 avg i(vcfn) from=2u to=2.8u
meas tran cinp1 avg i(vcinp) from=2u to=2.8u
meas tran cinn1 avg i(vcinn) from=2u to=2.8u
meas tran rinp1 avg i(vrinp) from=2u to=2.8u
meas tran rinn1 avg i(vrinn) from=2u to=2.8u
meas tran orp1 avg i(vorp) from=2u to=2.8u
meas tran orn1 avg i(vorn) from=2u to=2.8u
meas tran dd1 avg i(vdd) from=2u to=2.8u
meas tran outp1 avg i(voutp) from=2u to=2.8u
meas tran outn1 avg i(voutn) from=2u to=2.8u
let rinp2 = sentinel
let rinn2 = sentinel
let orp2 = sentinel
let orn2 = sentinel
let vgp2 = sentinel
let vgn2 = sentinel
let cinp2 = sentinel
let cinn2 = sentinel
let dd2 = sentinel
let outp2 = sentinel
let outn2 = sentinel
meas tran rinp2 avg i(vrinp) from=5u to=5.8u
meas tran rinn2 avg i(vrinn) from=5u to=5.8u
meas tran orp2 avg i(vorp) from=5u to=5.8u
meas tran orn2 avg i(vorn) from=5u to=5.8u
meas tran vgp2 avg i(vvgp) from=5u to=5.8u
meas tran vgn2 avg i(vvgn) from=5u to=5.8u
meas tran cinp2 avg i(vcinp) from=5u to=5.8u
meas tran cinn2 avg i(vcinn) from=5u to=5.8u
meas tran dd2 avg i(vdd) from=5u to=5.8u
meas tran outp2 avg i(voutp) from=5u to=5.8u
meas tran outn2 avg i(voutn) from=5u to=5.8u
let cfp3 = sentinel
let cfn3 = sentinel
meas tran cfp3 avg i(vcfp) from=8u to=8.8u
meas tran cfn3 avg i(vcfn) from=8u to=8.8u

* Time the drivers from the wide pin's mid-rail crossing
let half = vddm/2
let low = vddm/10
let high = 0.9*vddm
let wide_rise = sentinel
let wide_fall = sentinel
let en_rise = sentinel
let en_fall = sentinel
let narrow_rise = sentinel
let narrow_fall = sentinel
let en_rise10 = sentinel
let en_rise90 = sentinel
let narrow_fall90 = sentinel
let narrow_fall10 = sentinel
let en_fall90 = sentinel
let en_fall10 = sentinel
let narrow_rise10 = sentinel
let narrow_rise90 = sentinel
meas tran wide_rise when v(wide)=$&half rise=1 from=2.9u to=3.1u
meas tran wide_fall when v(wide)=$&half fall=1 from=8.9u to=9.1u
meas tran en_rise when v(en)=$&half rise=1 from=2.9u to=3.1u
meas tran en_fall when v(en)=$&half fall=1 from=8.9u to=9.1u
meas tran narrow_fall when v(xsw.narrow)=$&half fall=1 from=2.9u to=3.1u
meas tran narrow_rise when v(xsw.narrow)=$&half rise=1 from=8.9u to=9.1u
meas tran en_rise10 when v(en)=$&low rise=1 from=2.9u to=3.1u
meas tran en_rise90 when v(en)=$&high rise=1 from=2.9u to=3.1u
meas tran en_fall90 when v(en)=$&high fall=1 from=8.9u to=9.1u
meas tran en_fall10 when v(en)=$&low fall=1 from=8.9u to=9.1u
meas tran narrow_fall90 when v(xsw.narrow)=$&high fall=1 from=2.9u to=3.1u
meas tran narrow_fall10 when v(xsw.narrow)=$&low fall=1 from=2.9u to=3.1u
meas tran narrow_rise10 when v(xsw.narrow)=$&low rise=1 from=8.9u to=9.1u
meas tran narrow_rise90 when v(xsw.narrow)=$&high rise=1 from=8.9u to=9.1u

* Check the measures
let allm = vector(41)
let allm[0] = vddm
let allm[1] = inp1
let allm[2] = inn1
let allm[3] = cfp1
let allm[4] = cfn1
let allm[5] = cinp1
let allm[6] = cinn1
let allm[7] = rinp1
let allm[8] = rinn1
let allm[9] = orp1
let allm[10] = orn1
let allm[11] = dd1
let allm[12] = rinp2
let allm[13] = rinn2
let allm[14] = orp2
let allm[15] = orn2
let allm[16] = vgp2
let allm[17] = vgn2
let allm[18] = cinp2
let allm[19] = cinn2
let allm[20] = dd2
let allm[21] = cfp3
let allm[22] = cfn3
let allm[23] = wide_rise
let allm[24] = wide_fall
let allm[25] = en_rise
let allm[26] = en_fall
let allm[27] = narrow_rise
let allm[28] = narrow_fall
let allm[29] = en_rise10
let allm[30] = en_rise90
let allm[31] = en_fall90
let allm[32] = en_fall10
let allm[33] = narrow_fall90
let allm[34] = narrow_fall10
let allm[35] = narrow_rise10
let allm[36] = narrow_rise90
let allm[37] = outp1
let allm[38] = outn1
let allm[39] = outp2
let allm[40] = outn2
if vecmax(abs(allm)) > 1e98
  echo "mode_sw: a measure failed"
  quit 1
end

* Print on resistances, in Ohm
let dv = 1m
let r = dv/(-inp1)
echo "ron_narrow_in_p_ohm = $&r"
let r = dv/(-inn1)
echo "ron_narrow_in_n_ohm = $&r"
let r = dv/(-rinp2)
echo "ron_wide_in_p_ohm = $&r"
let r = dv/(-rinn2)
echo "ron_wide_in_n_ohm = $&r"
let r = dv/(-cfp1)
echo "ron_cf_p_ohm = $&r"
let r = dv/(-cfn1)
echo "ron_cf_n_ohm = $&r"
let r = dv/(-cinp1)
echo "ron_cin_p_ohm = $&r"
let r = dv/(-cinn1)
echo "ron_cin_n_ohm = $&r"
let r = dv/(-orp2)
echo "ron_out_rc_p_ohm = $&r"
let r = dv/(-orn2)
echo "ron_out_rc_n_ohm = $&r"
let r = dv/(-outp2)
echo "ron_cf_tie_p_ohm = $&r"
let r = dv/(-outn2)
echo "ron_cf_tie_n_ohm = $&r"

* Print the ties with their off switches, in kOhm
* The Cin ties go to vss and the output R-C ties to vdd, 1.3 V above the plate.
let r = 0.5/(-1e3*cinp2)
echo "tie_cin_p_kohm = $&r"
let r = 0.5/(-1e3*cinn2)
echo "tie_cin_n_kohm = $&r"
let r = (vddm - 0.5)/(1e3*orp1)
echo "tie_out_rc_p_kohm = $&r"
let r = (vddm - 0.5)/(1e3*orn1)
echo "tie_out_rc_n_kohm = $&r"

* Print off leakage with 0.5 V across, in nA
let k = 1e9*vgp2
echo "leak_narrow_in_p_na = $&k"
let k = 1e9*vgn2
echo "leak_narrow_in_n_na = $&k"
let k = 1e9*rinp1
echo "leak_wide_in_p_na = $&k"
let k = 1e9*rinn1
echo "leak_wide_in_n_na = $&k"
let k = 1e9*cfp3
echo "leak_cf_p_na = $&k"
let k = 1e9*cfn3
echo "leak_cf_n_na = $&k"
let k = 1e9*outp1
echo "leak_cf_tie_p_na = $&k"
let k = 1e9*outn1
echo "leak_cf_tie_n_na = $&k"

* Print supply current in each mode, in nA
let k = -1e9*dd1
echo "idd_narrow_na = $&k"
let k = -1e9*dd2
echo "idd_wide_na = $&k"

* Print driver delays and gate edges (10-90 %), in ns
let t = 1e9*(en_rise - wide_rise)
echo "en_rise_delay_ns = $&t"
let t = 1e9*(en_fall - wide_fall)
echo "en_fall_delay_ns = $&t"
let t = 1e9*(narrow_fall - wide_rise)
echo "narrow_fall_delay_ns = $&t"
let t = 1e9*(narrow_rise - wide_fall)
echo "narrow_rise_delay_ns = $&t"
let t = 1e9*(en_rise90 - en_rise10)
echo "en_rise_ns = $&t"
let t = 1e9*(en_fall10 - en_fall90)
echo "en_fall_ns = $&t"
let t = 1e9*(narrow_fall10 - narrow_fall90)
echo "narrow_fall_ns = $&t"
let t = 1e9*(narrow_rise90 - narrow_rise10)
echo "narrow_rise_ns = $&t"
.endc
.end
