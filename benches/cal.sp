* cal: power-up offset calibration of the whole TIA, then its in-band transimpedance
*
* What it runs: stitia (spice/stitia.spice: ota, cmfb_dda, bias, offset_dac, offset_comp, Rf,
* Cf, Cin, Rin, all transistors and kit devices) with the calibration logic stitia_cal
* (rtl/stitia_cal.sv, compiled by `make rtl`) in Icarus through d_cosim.
*   0-2 us     vdd, the 10 uA ibias and the 0.5 V vcm ramp together from zero (R7: a start-up
*              that sticks or oscillates shows in every figure below)
*   3.5 us on  1 MHz clock, 1 ns edges through 50 Ohm into the IP's clk pin; the logic's clock is
*              the same node, read by an adc bridge. The first falling edge (4 us) applies reset.
*   to 9.3 us  reset held: code 32. offset_before_mv over 7-9 us.
*   9.3 us     reset released (clk low); falling edge 10 us raises cmp_en; the comparator
*              evaluates on each rising edge; the logic takes bits 5..0 on the falling edges
*              11..16 us, each DAC step settling for 500 ns before the next evaluation;
*              done and cmp_en low from 16 us.
*   16.5-18.5  offset_after_mv (comparator off); vocm_v, power_mw over 17-18.5 us
*   19 us      a 10 uA differential current step at the input (10 ns edges), in parallel with
*              the source (500 Ohm a side to a 0.5 V bench node); zt_kohm from the settled
*              V(outp)-V(outn) at 18-18.9 us and 21.5-22.5 us (about 40 Rf Cf after the step).
* Logic outputs enter stitia through dac bridges (1 ns edges, high level vdd) and 50 Ohm; cmp
* returns through an adc bridge at vdd/2. Next-stage load: 10 kOhm to 0.5 V + 1 pF a side.
* Prints: offset_before_mv, offset_after_mv, code, zt_kohm, vocm_v, power_mw (and checks: the
* run fails when done is not high, cmp_en not low, or any measure fails). Writes cal_wave.txt
* (V(outp)-V(outn), the code and cmp_en at the 2 ns step) for the datasheet's figure.
* Sign: the TIA inverts; the step draws 10 uA out of inp and pushes it into inn, so
* V(outp)-V(outn) rises by Zt x 10 uA: zt_kohm is positive for a working TIA.

.include $ROOT/spice/stitia.spice

* ---- supplies and references, ramped together from zero
vdd   vdd  0 pwl(0 0 2u {vdd})
iib   0 ibias pwl(0 0 2u 10u)
vvcm  vcm  0 pwl(0 0 2u 0.5)

* ---- source: 500 Ohm a side to a 0.5 V bench node (the mixer's 1 kOhm differential)
vsrc  src  0 pwl(0 0 2u 0.5)
rsp   inp  src 500
rsn   inn  src 500
* the 10 uA differential current step, 10 ns edges (out of inp, into inn)
iinp  inp  0 pwl(0 0 19u 0 19.01u 10u)
iinn  0  inn pwl(0 0 19u 0 19.01u 10u)

* ---- next stage: 10 kOhm to 0.5 V + 1 pF a side
vnl   vnl  0 0.5
rlp   outp vnl 10k
rln   outn vnl 10k
clp   outp 0 1p
cln   outn 0 1p

* ---- the TIA
xtia vdd 0 ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

* ---- clock: 1 MHz, 1 ns edges through 50 Ohm into clk; rising edges at 3.5 us + k x 1 us
vclk  clks 0 pulse(0 {vdd} 3.5u 1n 1n 499n 1u)
rclk  clks clk 50

* ---- the calibration logic in Icarus
* rst_n: a falling edge at 10 ns (so the model's asynchronous reset sees its assertion), held
* low, released at 9.3 us while clk is low
vrst  rsts 0 pwl(0 {vdd} 10n {vdd} 11n 0 9.3u 0 9.301u {vdd})
aadc  [clk rsts cmp] [dclk drst dcmp] cal_in
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal  [dclk drst dcmp] [dd5 dd4 dd3 dd2 dd1 dd0 den ddone] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stitia_cal.vvp"]
adac  [dd5 dd4 dd3 dd2 dd1 dd0 den ddone] [b5 b4 b3 b2 b1 b0 ben done] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rd5 b5 d5 50
rd4 b4 d4 50
rd3 b3 d3 50
rd2 b2 d2 50
rd1 b1 d1 50
rd0 b0 d0 50
ren ben cmp_en 50
rdone done 0 1meg

.option method=gear
.tran 2n 23u 0 4n

.control
set num_threads=1
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let ptot = -v(vdd)*i(vdd) + v(vdd)*10u
* every measure starts from a sentinel, so a failed one cannot keep an old value
let sentinel = 1e99
let bmax = sentinel
let bmin = sentinel
let amax = sentinel
let amin = sentinel
let vpre = sentinel
let vpost = sentinel
let vcmo = sentinel
let pavg = sentinel
let vdone = sentinel
let ven = sentinel
let vddf = sentinel
meas tran bmax max vod from=7u to=9u
meas tran bmin min vod from=7u to=9u
meas tran amax max vod from=16.5u to=18.5u
meas tran amin min vod from=16.5u to=18.5u
meas tran vpre avg vod from=18u to=18.9u
meas tran vpost avg vod from=21.5u to=22.5u
meas tran vcmo avg vocm from=17u to=18.5u
meas tran pavg avg ptot from=17u to=18.5u
meas tran vdone find v(done) at=18.5u
meas tran ven find v(cmp_en) at=18.5u
meas tran vddf find v(vdd) at=18.5u
let k5 = sentinel
let k4 = sentinel
let k3 = sentinel
let k2 = sentinel
let k1 = sentinel
let k0 = sentinel
meas tran k5 find v(d5) at=18.5u
meas tran k4 find v(d4) at=18.5u
meas tran k3 find v(d3) at=18.5u
meas tran k2 find v(d2) at=18.5u
meas tran k1 find v(d1) at=18.5u
meas tran k0 find v(d0) at=18.5u
let allm = vector(17)
let allm[0] = bmax
let allm[1] = bmin
let allm[2] = amax
let allm[3] = amin
let allm[4] = vpre
let allm[5] = vpost
let allm[6] = vcmo
let allm[7] = pavg
let allm[8] = vdone
let allm[9] = ven
let allm[10] = k5
let allm[11] = k4
let allm[12] = k3
let allm[13] = k2
let allm[14] = k1
let allm[15] = k0
let allm[16] = vddf
if vecmax(abs(allm)) > 1e98
  echo "cal: a measure failed"
  quit 1
end
* logic threshold: half the settled supply (a scalar, read from the run)
let vh = vddf/2
if (vdone < vh) or (ven > vh)
  echo "cal: calibration did not finish (done low or cmp_en high at 18.5 us)"
  quit 1
end
* the larger of two magnitudes: (a + b + |a - b|)/2
let offb = 1e3*(abs(bmax) + abs(bmin) + abs(abs(bmax) - abs(bmin)))/2
let offa = 1e3*(abs(amax) + abs(amin) + abs(abs(amax) - abs(amin)))/2
let ncode = 32*(k5 gt vh) + 16*(k4 gt vh) + 8*(k3 gt vh) + 4*(k2 gt vh) + 2*(k1 gt vh) + (k0 gt vh)
let zt = (vpost - vpre)/10u/1e3
let pmw = 1e3*pavg
echo "offset_before_mv = $&offb"
echo "offset_after_mv = $&offa"
echo "code = $&ncode"
echo "zt_kohm = $&zt"
echo "vocm_v = $&vcmo"
echo "power_mw = $&pmw"
* for the datasheet's figure (doc/figures/cal_transient.png, benches/cal_plot.tcl): V(outp)-V(outn)
* and the code on the d pins, at the 2 ns step, into this run's folder
let codet = 32*(v(d5) gt vh) + 16*(v(d4) gt vh) + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
linearize vod codet v(cmp_en)
set wr_singlescale
wrdata cal_wave.txt vod codet v(cmp_en)
.endc
.end
