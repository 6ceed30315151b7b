v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode_sw: mode switches and their drivers} -400 -100 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=wide}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inp}
C {iopin.sym} -400 160 0 0 {name=p5 lab=inn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vgp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vgn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=rinp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=rinn}
C {iopin.sym} -400 360 0 0 {name=p10 lab=cfp}
C {iopin.sym} -400 400 0 0 {name=p11 lab=cfn}
C {iopin.sym} -400 440 0 0 {name=p12 lab=cinp}
C {iopin.sym} -400 480 0 0 {name=p13 lab=cinn}
C {iopin.sym} -400 520 0 0 {name=p14 lab=orp}
C {iopin.sym} -400 560 0 0 {name=p15 lab=orn}
C {iopin.sym} -400 600 0 0 {name=p16 lab=en}
C {iopin.sym} -400 640 0 0 {name=p17 lab=outp}
C {iopin.sym} -400 680 0 0 {name=p18 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=wideb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=wide}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter: wide from the pin (50 Ohm) to wideb; small, it
drives only MPE and MNE} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=wideb}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=wide}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {input inverter, N side} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPE L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=en}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=wideb}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdd}
T {en driver: the wide-on gates (2 x 80 + 2 x 60 + 2 x 1 um) and the
rgc's enable; P 2.5x N. en rises in 1.00 ns (10-90 %) and falls in
0.70 ns at tt, 1.39 and 0.74 ns at slow; 0.44-0.85 ns after the
pin} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 120 0 1 {name=l13 lab=en}
C {lab_pin.sym} 920 180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l15 lab=wideb}
C {lab_pin.sym} 920 150 0 1 {name=l16 lab=vss}
T {en driver, N side} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPN L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=narrow}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=wide}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {narrow driver straight from the pin: the narrow-on gates (2 x 360
+ 2 x 80 + 2 x 70 um); P 2.4x N. One stage against en's two, but a
heavier load, so both lines cross mid-rail within 0.3 ns of each
other at tt, slow and fast; narrow falls in 0.81 ns and rises in
1.26 ns at tt, 1.57 ns at slow} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MNN L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 120 0 1 {name=l21 lab=narrow}
C {lab_pin.sym} 1820 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 150 0 0 {name=l23 lab=wide}
C {lab_pin.sym} 1820 150 0 1 {name=l24 lab=vss}
T {narrow driver, N side} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MINP L=0.15 W=360 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 1 {name=l25 lab=inp}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=vgp}
C {lab_pin.sym} -20 450 0 0 {name=l27 lab=narrow}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=vss}
T {narrow input, in series with the 500 Ohm source at 0.5 V: 360 um
in six 60 um fingers for 3.8 Ohm at tt (5.6 slow, 3.4 fast), so
Zt loses under 1 % through it. Its drain, the side with fewer
diffusion strips, is on the pin} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINN L=0.15 W=360 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=vgn}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=narrow}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
T {narrow input, inn side} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MCFP L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 420 0 1 {name=l33 lab=cfp}
C {lab_pin.sym} 920 480 0 1 {name=l34 lab=vgp}
C {lab_pin.sym} 880 450 0 0 {name=l35 lab=narrow}
C {lab_pin.sym} 920 450 0 1 {name=l36 lab=vss}
T {Cf switch at the virtual-ground plate of the 24 pF unit: 80 um
in 5 um fingers, 17.6 Ohm at tt} 960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MCFN L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l37 lab=cfn}
C {lab_pin.sym} 920 630 0 1 {name=l38 lab=vgn}
C {lab_pin.sym} 880 600 0 0 {name=l39 lab=narrow}
C {lab_pin.sym} 920 600 0 1 {name=l40 lab=vss}
T {Cf switch, vgn side} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MCIP L=0.15 W=70 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 420 0 1 {name=l41 lab=cinp}
C {lab_pin.sym} 1820 480 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1780 450 0 0 {name=l43 lab=narrow}
C {lab_pin.sym} 1820 450 0 1 {name=l44 lab=vss}
T {Cin switch at the vss plate of the 97 pF unit: the full supply
across its gate, so 70 um gives 12.8 Ohm at tt (12.8 slow, 15.1
fast), part of that unit's series resistance} 1860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MCIN L=0.15 W=70 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 570 0 1 {name=l45 lab=cinn}
C {lab_pin.sym} 1820 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l47 lab=narrow}
C {lab_pin.sym} 1820 600 0 1 {name=l48 lab=vss}
T {Cin switch, inn side} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MIWP L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=inp}
C {lab_pin.sym} 20 930 0 1 {name=l50 lab=rinp}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=en}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vss}
T {wide input into the rgc's 70 Ohm input at 0.5 V: 80 um in 5 um
fingers, 17.6 Ohm at tt} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MIWN L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1020 0 1 {name=l53 lab=inn}
C {lab_pin.sym} 20 1080 0 1 {name=l54 lab=rinn}
C {lab_pin.sym} -20 1050 0 0 {name=l55 lab=en}
C {lab_pin.sym} 20 1050 0 1 {name=l56 lab=vss}
T {wide input, inn side} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MORP L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 1 {name=l57 lab=orp}
C {lab_pin.sym} 920 930 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l59 lab=en}
C {lab_pin.sym} 920 900 0 1 {name=l60 lab=vss}
T {output R-C switch at the vss plate of the 30 pF: 60 um for 15.0
Ohm at tt (14.9 slow, 17.6 fast), part of the R-C's series
resistance; never in series with the output} 960 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MORN L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1020 0 1 {name=l61 lab=orn}
C {lab_pin.sym} 920 1080 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 880 1050 0 0 {name=l63 lab=en}
C {lab_pin.sym} 920 1050 0 1 {name=l64 lab=vss}
T {output R-C switch, outn side} 960 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MCTP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=cfp}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=en}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
T {Cf tie, wide: shorts the unused 24 pF's plates (1 um, about
1 kOhm), so cfp sits at outp's level, near its narrow level, and
the loop sees only cfp's junctions. Off in narrow, where it lies
across that Cf} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MCTN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1320 0 1 {name=l69 lab=cfn}
C {lab_pin.sym} 20 1380 0 1 {name=l70 lab=outn}
C {lab_pin.sym} -20 1350 0 0 {name=l71 lab=en}
C {lab_pin.sym} 20 1350 0 1 {name=l72 lab=vss}
T {Cf tie, outn side} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MITP L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 1 {name=l73 lab=cinp}
C {lab_pin.sym} 920 1230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 880 1200 0 0 {name=l75 lab=en}
C {lab_pin.sym} 920 1200 0 1 {name=l76 lab=vss}
T {Cin tie, on in wide mode only: about 160 kOhm holds cinp at vss
while its switch is off. Above 10 kHz it hangs 160 kOhm on a virtual
ground, 1.3 % of Rf's conductance. It is off while the switch is on,
because a tie beside an on switch gave the kit's noise model nan.
W=0.42 has no valid model at ss, -40 C} 960 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=MITN L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1320 0 1 {name=l77 lab=cinn}
C {lab_pin.sym} 920 1380 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 880 1350 0 0 {name=l79 lab=en}
C {lab_pin.sym} 920 1350 0 1 {name=l80 lab=vss}
T {Cin tie, inn side} 960 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MOTP L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l82 lab=orp}
C {lab_pin.sym} 1780 1200 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=l84 lab=vss}
T {output R-C tie to vdd, always on: in narrow it holds orp near
vdd - Vt behind the off switch. In wide it sends a few uA through the
on switch, because at exactly 0 V of Vds the kit's body-resistance
noise of the switch reads nan (fast, -40 C). Above 35 kHz it loads
the output with about 160 kOhm} 1860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1350 0 0 {name=MOTN L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1320 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1820 1380 0 1 {name=l86 lab=orn}
C {lab_pin.sym} 1780 1350 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 1350 0 1 {name=l88 lab=vss}
T {output R-C tie, outn side} 1860 1330 0 0 0.2 0.2 {}
T {Every switch is an nfet_01v8 at L=0.15, body on vss, gate at vdd when on; the vss ties are
L=20. Off, with 0.5 V across, each leaks at most 0.016 nA at tt and 0.97 nA at fast. Figures
from the mode_sw bench at tt, slow and fast} -400 1600 0 0 0.2 0.2 {}
