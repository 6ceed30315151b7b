* cal_wide: calibration of the TIA after a change to wide mode, then its transimpedance

.include $ROOT/spice/stitia_wide.spice

* Ramp supply and references together, in narrow mode
vdd   vdd  0 pwl(0 0 2u {vdd})
iib   0 ibias pwl(0 0 2u 10u)
vvcm  vcm  0 pwl(0 0 2u 0.5)

* Source, 500 Ohm a side
vsrc  src  0 pwl(0 0 2u 0.5)
rsp   inp  src 500
rsn   inn  src 500

* Step 10 uA at 20 us
* The step draws current out of inp and into inn, so zt_kohm is positive for a working TIA.
iinp  inp  0 pwl(0 0 20u 0 20.01u 10u)
iinn  0  inn pwl(0 0 20u 0 20.01u 10u)

* Next stage
vnl   vnl  0 0.5
rlp   outp vnl 10k
rln   outn vnl 10k
clp   outp 0 1p
cln   outn 0 1p

xtia vdd 0 ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide stitia_wide

* Clock, 1 MHz from 3.5 us
vclk  clks 0 pulse(0 {vdd} 3.5u 1n 1n 499n 1u)
rclk  clks clk 50

* Raise wide at 3 us, 1 us after the ramp
* The wide mode must start at a steady supply, as it does in use after a narrow calibration, so
* a wide-mode bias that needs a supply edge to start stays dead here and fails the rows.
vwide wides 0 pwl(0 0 2.999u 0 3u {vdd})
rwide wides wide 50

* Calibration logic in Icarus
* Give rst_n a falling edge at 10 ns, because the asynchronous reset only sees an edge. It is
* released at 7.3 us while clk is low, after the offset window. The logic starts in narrow, takes
* the wide mode through its synchroniser at its third falling edge (10 us) and calibrates the
* wide code, done at 17 us.
vrst  rsts 0 pwl(0 {vdd} 10n {vdd} 11n 0 7.3u 0 7.301u {vdd})
aadc  [clk rsts cmp wide] [dclk drst dcmp dwide] cal_in
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal  [dclk drst dcmp dwide] [dd5 dd4 dd3 dd2 dd1 dd0 den ddone] cal_logic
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
.tran 2n 22.6u 0 4n

.control
set num_threads=1
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let ptot = -v(vdd)*i(vdd) + v(vdd)*10u
* Start every measure from a sentinel, so that a failed one cannot keep an old value.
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
* Read the offset 2 us after wide rises and 0.5 us after done, and Zt 1.5 us after the step
* The first window ends before the logic leaves reset, so the DAC holds code 32. At tt and slow
* the wide mode settles to 2 uV within 2 us of its start, and the step to 1e-4 of its size in
* 1.2 us.
meas tran bmax max vod from=5u to=7u
meas tran bmin min vod from=5u to=7u
meas tran amax max vod from=17.5u to=19.5u
meas tran amin min vod from=17.5u to=19.5u
meas tran vpre avg vod from=19u to=19.9u
meas tran vpost avg vod from=21.5u to=22.5u
meas tran vcmo avg vocm from=18u to=19.5u
meas tran pavg avg ptot from=18u to=19.5u
meas tran vdone find v(done) at=19.5u
meas tran ven find v(cmp_en) at=19.5u
meas tran vddf find v(vdd) at=19.5u
let k5 = sentinel
let k4 = sentinel
let k3 = sentinel
let k2 = sentinel
let k1 = sentinel
let k0 = sentinel
meas tran k5 find v(d5) at=19.5u
meas tran k4 find v(d4) at=19.5u
meas tran k3 find v(d3) at=19.5u
meas tran k2 find v(d2) at=19.5u
meas tran k1 find v(d1) at=19.5u
meas tran k0 find v(d0) at=19.5u

* Check the measures and the end of calibration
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
  echo "cal_wide: a measure failed"
  quit 1
end
let vh = vddf/2
if (vdone < vh) or (ven > vh)
  echo "cal_wide: calibration did not finish (done low or cmp_en high at 19.5 us)"
  quit 1
end

* Print figures
* The larger of two magnitudes is (a + b + |a - b|)/2, because ngspice has no two-argument max.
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

* Write the waveform for the plot
let codet = 32*(v(d5) gt vh) + 16*(v(d4) gt vh) + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
linearize vod codet v(cmp_en)
set wr_singlescale
wrdata cal_wide_wave.txt vod codet v(cmp_en)
.endc
.end
