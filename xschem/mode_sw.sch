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
T {en driver: the wide-on gates (2 x 80 + 2 x 60 um, about 0.35 pF
from the supply charge of an edge at tt) and the rgc's enable; P
2.5x N. en rises in 1.24 ns (10-90 %) and falls in 0.84 ns at
tt, 1.71 and 0.88 ns at slow; 0.51-0.95 ns after the pin} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 120 0 1 {name=l13 lab=en}
C {lab_pin.sym} 920 180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l15 lab=wideb}
C {lab_pin.sym} 920 150 0 1 {name=l16 lab=vss}
T {en driver, N side} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPN L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=narrow}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=wide}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {narrow driver straight from the pin: the narrow-on gates (4 x 80
+ 2 x 70 um: 0.53 pF). One stage against en's two, but a heavier
load, so both lines cross mid-rail within 0.3 ns of each other;
narrow falls in 0.97 ns and rises in 1.42 ns at tt, 1.84 ns at
slow} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 120 0 1 {name=l21 lab=narrow}
C {lab_pin.sym} 1820 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 150 0 0 {name=l23 lab=wide}
C {lab_pin.sym} 1820 150 0 1 {name=l24 lab=vss}
T {narrow driver, N side} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MINP L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 1 {name=l25 lab=inp}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=vgp}
C {lab_pin.sym} -20 450 0 0 {name=l27 lab=narrow}
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=vss}
T {narrow input, in series with the 500 Ohm source at 0.5 V: 80 um
in 5 um fingers for 17.6 Ohm at tt (26.3 slow, 17.2 fast), which
leaves about 2 Ohm of wiring under 20 Ohm; 70 um would read 20.1
Ohm. Its drain, the side with fewer diffusion strips, is on the
pin} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINN L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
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
T {Cf switch at the virtual-ground plate of the 23.6 pF unit: the
input's device, 17.6 Ohm at tt} 960 430 0 0 0.2 0.2 {}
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
T {wide input into the rgc's 70 Ohm input at 0.5 V: the narrow
input's device, 17.6 Ohm at tt} 60 880 0 0 0.2 0.2 {}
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
T {output R-C switch at the vss plate of the 20 pF: 60 um for 15.0
Ohm at tt (14.9 slow, 17.6 fast), part of the 140 Ohm in series;
never in series with the output} 960 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MORN L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1020 0 1 {name=l61 lab=orn}
C {lab_pin.sym} 920 1080 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 880 1050 0 0 {name=l63 lab=en}
C {lab_pin.sym} 920 1050 0 1 {name=l64 lab=vss}
T {output R-C switch, outn side} 960 1030 0 0 0.2 0.2 {}
T {Every switch is an nfet_01v8 at L=0.15, body on vss, gate at vdd when on. Off, with 0.5 V
across, each leaks at most 0.016 nA at tt and 0.97 nA at fast. Figures from the mode_sw
bench at tt, slow and fast} -400 1300 0 0 0.2 0.2 {}
