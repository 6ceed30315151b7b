* comp: offset_comp alone

* Ramp span, start and duration
.param vd_span = 10m
.param t0 = 4u
.param tr = 40u

* Supplies
* The comparator has a supply source of its own, so that its current is read alone.
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}

* Bias leg, 10 uA into ncmp
ib   pbr 0 10u
xpr  pbr pbr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm  ncmp pbr vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vddb vddb 0 {vdd}

* Clock and enable
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 50
ven  ens 0 pwl(0 0 2u 0 2.001u {vdd} 84u {vdd} 84.001u 0)
ren  ens en 50

* Input ramp, up then down
* The 500 Ohm a side is about the TIA's output resistance at a few MHz, so kickback shows.
vcm  cm 0 0.5
evp  sp cm vd 0 0.5
evn  sn cm vd 0 -0.5
vd   vd 0 pwl(0 0 3u 0 3.001u {-vd_span} {t0} {-vd_span} {t0+tr} {vd_span} {t0+2*tr} {-vd_span})
rsp  sp inp 500
rsn  sn inn 500

xc vddc 0 inp inn clk en cmp ncmp offset_comp

* Second comparator for the noise estimate
* It is held in its reset phase (en high, clk low), because ngspice's .noise needs a static
* operating point.
vddn  vddn 0 {vdd}
vnen  nen 0 {vdd}
vnclk nclk 0 0
vnin  nsp cm dc 0 ac 1
rnp   nsp ninp 10
rnn   cm  ninn 10
xpmn  nncmp pbr vddn vddn sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn vddn 0 ninp ninn nclk nen ncmp_out nncmp offset_comp
cnc ncmp_out 0 5f

* Logic input load
ccmp cmp 0 5f

.option method=gear
.tran 2n 90u

.control
set num_threads=1
run
let vdif = v(inp) - v(inn)
let vsrc = v(sp) - v(sn)

* Find the trip points
* The offset is the mean of the two ramp directions, which cancels the half-step quantisation.
* Both start at -1, so that a trip not found is caught.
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

* Decision time at the trip
let tclk = floor((t_up - 0.5u)/1u)*1u + 0.5u
let tdec = 1e9*(t_up - tclk)
echo "t_dec_ns = $&tdec"

* Kickback near the trip
let kick = vdif - vsrc
meas tran kmax max kick from=20u to=22u
meas tran kmin min kick from=20u to=22u
let kk = 1e3*(abs(kmax) + abs(kmin) + abs(abs(kmax) - abs(kmin)))/2
echo "kick_mv = $&kk"

* Preamp levels and gain
meas tran vxa find v(xc.xa) at=20.2u
meas tran vtail find v(xc.tail) at=20.2u
let dxo = v(xc.xb) - v(xc.xa)
meas tran dx1 find dxo at=10.45u
meas tran dx2 find dxo at=30.45u
meas tran vs1 find vsrc at=10.45u
meas tran vs2 find vsrc at=30.45u
let gain = (dx2 - dx1)/(vs2 - vs1)
echo "preamp_gain = $&gain"

* Supply current on and off
let itot = -i(vddc) - i(vddb)
meas tran ion avg itot from=60u to=62u
meas tran ioff avg itot from=86u to=88u
let ionu = 1e6*ion
let ioffu = 1e6*ioff
echo "i_on_ua = $&ionu"
echo "i_off_ua = $&ioffu"

* Estimate the input noise
* ngspice has no periodic noise, so the preamp's output noise from .noise is divided by its gain
* at 1 kHz. The latch's own noise is not in it.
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
