* comp: offset_comp alone - trip-point offset, hysteresis, kickback and supply current on and off
*
* What it runs: offset_comp clocked at 1 MHz (1 ns edges through 50 Ohm into clk, as in cal),
* en through 50 Ohm. Its ncmp pin takes 10 uA from a PMOS mirror output (the bias cell's
* contract), fed from the 10 uA bench current. The differential input ramps slowly from -10 mV
* to +10 mV and back (0.5 mV per clock period), at 0.5 V common mode, through 500 Ohm a side
* (about the TIA's output resistance at a few MHz, so kickback shows).
* Trip up: V(inp)-V(inn) at the first decision cmp = 1 on the rising ramp; trip down: at the first
* cmp = 0 on the falling ramp. The offset is their mean (the half-step quantisation of each
* cancels), so cmp = 1 when V(inp) - V(inn) > offset.
* Prints: offset_mv (absolute), offset_signed_mv, hyst_mv, kick_mv (largest |V(inp)-V(inn)|
* disturbance at the inputs from clocking, source held at 0), i_on_ua and i_off_ua (the
* comparator's supply current plus its ncmp leg, averaged over 2 clock periods, from the transient),
* t_dec_ns (clk edge to cmp at a 0.5 mV step past the trip), preamp_gain (its differential
* output over the input, at the operating point), noise_in_uvrms (an estimate from .noise, below).


.param vd_span = 10m
.param t0 = 4u
.param tr = 40u

* supplies: the comparator's own supply source, so its current is read alone
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}

* 10 uA bench current into a PMOS diode; its mirror output feeds ncmp (bias cell contract)
ib   pbr 0 10u
xpr  pbr pbr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm  ncmp pbr vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vddb vddb 0 {vdd}

* clock and enable: 1 ns edges through 50 Ohm. The clock rises at 0.5 us + k x 1 us.
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 50
ven  ens 0 pwl(0 0 2u 0 2.001u {vdd} 84u {vdd} 84.001u 0)
ren  ens en 50

* input: vd ramps -10 mV -> +10 mV over 40 us from t0, then back over 40 us; CM 0.5 V
vcm  cm 0 0.5
evp  sp cm vd 0 0.5
evn  sn cm vd 0 -0.5
vd   vd 0 pwl(0 0 3u 0 3.001u {-vd_span} {t0} {-vd_span} {t0+tr} {vd_span} {t0+2*tr} {-vd_span})
rsp  sp inp 500
rsn  sn inn 500

xc vddc 0 inp inn clk en cmp ncmp offset_comp

* a second comparator held in its reset phase (en high, clk low) for the noise estimate:
* 10 Ohm a side from a 0.5 V node, its own ncmp mirror output, its own supply
vddn  vddn 0 {vdd}
vnen  nen 0 {vdd}
vnclk nclk 0 0
vnin  nsp cm dc 0 ac 1
rnp   nsp ninp 10
rnn   cm  ninn 10
xpmn  nncmp pbr vddn vddn sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn vddn 0 ninp ninn nclk nen ncmp_out nncmp offset_comp
cnc ncmp_out 0 5f
* the next stage's input: the logic's adc bridge, about 5 fF
ccmp cmp 0 5f

.option method=gear
.tran 2n 90u

.control
set num_threads=1
run
let vdif = v(inp) - v(inn)
let vsrc = v(sp) - v(sn)
* trip up: the first cmp rise on the rising ramp; trip down: the first fall on the falling ramp
* a failed measure keeps no value: each starts from a sentinel that is checked
let t_up = -1
let t_dn = -1
meas tran t_up when v(cmp)={vdd/2} rise=1 from=4.2u to=44u
meas tran t_dn when v(cmp)={vdd/2} fall=1 from=44.2u to=84u
if (t_up < 0) or (t_dn < 0)
  echo "comp: no trip found on a ramp"
  quit 1
end
meas tran v_up find vsrc at=t_up
meas tran v_dn find vsrc at=t_dn
let offs = 1e3*(v_up + v_dn)/2
let hyst = 1e3*(v_up - v_dn)
let offa = abs(offs)
print offs offa hyst
echo "offset_signed_mv = $&offs"
echo "offset_mv = $&offa"
echo "hyst_mv = $&hyst"
* decision time: from the clock's 50 % point to cmp's, at the trip decision
let tclk = floor((t_up - 0.5u)/1u)*1u + 0.5u
let tdec = 1e9*(t_up - tclk)
echo "t_dec_ns = $&tdec"
* kickback: largest |vdif - vsrc| during 2 clock periods with the source near its trip
let kick = vdif - vsrc
meas tran kmax max kick from=20u to=22u
meas tran kmin min kick from=20u to=22u
let kk = 1e3*(abs(kmax) + abs(kmin) + abs(abs(kmax) - abs(kmin)))/2
echo "kick_mv = $&kk"
* supply current on (en high, clocking) and off (en low), 2 periods each
* operating point of the preamp (for the datasheet), with en high
meas tran vxa find v(xc.xa) at=20.2u
meas tran vtail find v(xc.tail) at=20.2u
* preamp gain: its differential output over the input, just before two rising edges 10 us apart
let dxo = v(xc.xb) - v(xc.xa)
meas tran dx1 find dxo at=10.45u
meas tran dx2 find dxo at=30.45u
meas tran vs1 find vsrc at=10.45u
meas tran vs2 find vsrc at=30.45u
let gain = (dx2 - dx1)/(vs2 - vs1)
echo "preamp_gain = $&gain"
let itot = -i(vddc) - i(vddb)
meas tran ion avg itot from=60u to=62u
meas tran ioff avg itot from=86u to=88u
let ionu = 1e6*ion
let ioffu = 1e6*ioff
echo "i_on_ua = $&ionu"
echo "i_off_ua = $&ioffu"
* noise estimate (ngspice has no periodic noise; its devices are silent in transient): .noise of
* the preamp's differential output on the reset-phase operating point, 1 kHz to 10 GHz, divided
* by its gain at 1 kHz. The latch's own noise, divided by the preamp gain, is not in it.
ac lin 1 1k 1k
let g1k = abs(v(xcn.xb) - v(xcn.xa))
set gain1k = "$&g1k"
noise v(xcn.xb, xcn.xa) vnin dec 20 1k 10g
setplot noise2
let nrms = 1e6*onoise_total/$gain1k
echo "noise_gain_1k = $gain1k"
echo "noise_in_uvrms = $&nrms"
.endc
.end
