* mode_change: a calibrated TIA changes mode both ways

.include $ROOT/spice/stitia_wide.spice

* Ramp supply and references together
vdd   vdd  0 pwl(0 0 2u {vdd})
iib   0 ibias pwl(0 0 2u 10u)
vvcm  vcm  0 pwl(0 0 2u 0.5)

* Source, 500 Ohm a side
vsrc  src  0 pwl(0 0 2u 0.5)
rsp   inp  src 500
rsn   inn  src 500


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

* Calibration logic in Icarus
* Give rst_n a falling edge at 10 ns, because the asynchronous reset only sees an edge. It is
* released at 9.3 us while clk is low. The narrow calibration ends near 16.5 us; wide rises at
* 20.2 us and falls at 34.2 us, each time between two falling edges, and the logic restarts
* its calibration at the third falling edge after each change.
vrst  rsts 0 pwl(0 {vdd} 10n {vdd} 11n 0 9.3u 0 9.301u {vdd})
vwide wides 0 pwl(0 0 20.2u 0 20.201u {vdd} 34.2u {vdd} 34.201u 0)
rwide wides wide 50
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
.tran 2n 48u 0 4n

.control
set num_threads=1
run
let vod = v(outp) - v(outn)
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* Read each mode's calibrated offset, code and done, and the largest swing after each change
* Phase 1 is narrow after power-up, phase 2 wide, phase 3 narrow again. The larger of two
* magnitudes is (a + b + |a - b|)/2, because ngspice has no two-argument max.
let sentinel = 1e99

* Read phase 1
let amax = sentinel
let amin = sentinel
let vdone = sentinel
let k5 = sentinel
let k4 = sentinel
let k3 = sentinel
let k2 = sentinel
let k1 = sentinel
let k0 = sentinel
meas tran amax max vod from=17u to=19.5u
meas tran amin min vod from=17u to=19.5u
meas tran vdone find v(done) at=19.9u
meas tran k5 find v(d5) at=19.9u
meas tran k4 find v(d4) at=19.9u
meas tran k3 find v(d3) at=19.9u
meas tran k2 find v(d2) at=19.9u
meas tran k1 find v(d1) at=19.9u
meas tran k0 find v(d0) at=19.9u
if (abs(amax) > 1e98) | (abs(amin) > 1e98) | (abs(vdone) > 1e98) | (abs(k5) > 1e98) | (abs(k0) > 1e98)
  echo "mode_change: a measure failed in phase 1"
  quit 1
end
let offset_after_phase1_mv = 1e3*(abs(amax) + abs(amin) + abs(abs(amax) - abs(amin)))/2
let code_phase1 = 32*(k5 gt vh) + 16*(k4 gt vh) + 8*(k3 gt vh) + 4*(k2 gt vh) + 2*(k1 gt vh) + (k0 gt vh)
let done_phase1 = vdone gt vh
print offset_after_phase1_mv code_phase1 done_phase1

* Read phase 2
let amax = sentinel
let amin = sentinel
let vdone = sentinel
let k5 = sentinel
let k4 = sentinel
let k3 = sentinel
let k2 = sentinel
let k1 = sentinel
let k0 = sentinel
meas tran amax max vod from=31u to=33.5u
meas tran amin min vod from=31u to=33.5u
meas tran vdone find v(done) at=33.9u
meas tran k5 find v(d5) at=33.9u
meas tran k4 find v(d4) at=33.9u
meas tran k3 find v(d3) at=33.9u
meas tran k2 find v(d2) at=33.9u
meas tran k1 find v(d1) at=33.9u
meas tran k0 find v(d0) at=33.9u
if (abs(amax) > 1e98) | (abs(amin) > 1e98) | (abs(vdone) > 1e98) | (abs(k5) > 1e98) | (abs(k0) > 1e98)
  echo "mode_change: a measure failed in phase 2"
  quit 1
end
let offset_after_phase2_mv = 1e3*(abs(amax) + abs(amin) + abs(abs(amax) - abs(amin)))/2
let code_phase2 = 32*(k5 gt vh) + 16*(k4 gt vh) + 8*(k3 gt vh) + 4*(k2 gt vh) + 2*(k1 gt vh) + (k0 gt vh)
let done_phase2 = vdone gt vh
print offset_after_phase2_mv code_phase2 done_phase2

* Read phase 3
let amax = sentinel
let amin = sentinel
let vdone = sentinel
let k5 = sentinel
let k4 = sentinel
let k3 = sentinel
let k2 = sentinel
let k1 = sentinel
let k0 = sentinel
meas tran amax max vod from=45u to=47.5u
meas tran amin min vod from=45u to=47.5u
meas tran vdone find v(done) at=47.9u
meas tran k5 find v(d5) at=47.9u
meas tran k4 find v(d4) at=47.9u
meas tran k3 find v(d3) at=47.9u
meas tran k2 find v(d2) at=47.9u
meas tran k1 find v(d1) at=47.9u
meas tran k0 find v(d0) at=47.9u
if (abs(amax) > 1e98) | (abs(amin) > 1e98) | (abs(vdone) > 1e98) | (abs(k5) > 1e98) | (abs(k0) > 1e98)
  echo "mode_change: a measure failed in phase 3"
  quit 1
end
let offset_after_phase3_mv = 1e3*(abs(amax) + abs(amin) + abs(abs(amax) - abs(amin)))/2
let code_phase3 = 32*(k5 gt vh) + 16*(k4 gt vh) + 8*(k3 gt vh) + 4*(k2 gt vh) + 2*(k1 gt vh) + (k0 gt vh)
let done_phase3 = vdone gt vh
print offset_after_phase3_mv code_phase3 done_phase3

* Read the swing between change 1 and the new calibration's first decision
let smax = sentinel
let smin = sentinel
meas tran smax max vod from=20.2u to=23.4u
meas tran smin min vod from=20.2u to=23.4u
if (abs(smax) > 1e98) | (abs(smin) > 1e98)
  echo "mode_change: a swing measure failed before phase 2"
  quit 1
end
let swing_before_phase2_mv = 1e3*(abs(smax) + abs(smin) + abs(abs(smax) - abs(smin)))/2
print swing_before_phase2_mv

* Read the swing between change 2 and the new calibration's first decision
let smax = sentinel
let smin = sentinel
meas tran smax max vod from=34.2u to=37.4u
meas tran smin min vod from=34.2u to=37.4u
if (abs(smax) > 1e98) | (abs(smin) > 1e98)
  echo "mode_change: a swing measure failed before phase 3"
  quit 1
end
let swing_before_phase3_mv = 1e3*(abs(smax) + abs(smin) + abs(abs(smax) - abs(smin)))/2
print swing_before_phase3_mv

* Write the waveform for the record
linearize vod v(done) v(cmp_en)
set wr_singlescale
wrdata mode_change_wave.txt vod v(done) v(cmp_en)
.endc
.end
