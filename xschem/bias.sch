v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors of the 10 uA bench current} -40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode: W=16 L=8 (128 um2, gm/I 8.6-11.5/V), because at codes 0 and 63 the DAC copies its noise into the full 25 uA on one side, where it no longer cancels; its own diode keeps the ibias pin's parasitics off nb} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPBF L=8 W=16.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {feeds pb: W=16.2, 1.25% over MREF, so that pb holds 10.17 uA at fast, 85 C, where the noise row is tightest (10.09 uA at tt); Vds 0.33 V at slow, -40 C, over its 0.14 V Vdsat} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vdd}
T {pb reference diode: pfet_01v8 W=8 L=1 at 10 uA, the contract every PMOS source in the IP mirrors} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MNBF L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 580 400 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 620 400 0 1 {name=l16 lab=vdd}
T {feeds nb: 10 uA, 1:1 copy of MPB} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {nb reference diode: nfet_01v8 W=4 L=1 at 10 uA, the contract every NMOS sink in the IP mirrors} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MCMP L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l22 lab=ncmp}
C {lab_pin.sym} 580 600 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 620 600 0 1 {name=l24 lab=vdd}
T {ncmp: 10 uA sourced into offset_comp's own diode; it falls to zero (triode) when offset_comp's en opens that diode, and nb, pb stay put} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MPDF L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=pdac}
C {lab_pin.sym} 20 830 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {feeds pdac: 10 uA, 1:1 copy of MREF; W/L = 2 holds its Vdsat to 0.14 V under the 0.24 V of pdac at slow, -40 C, and its 128 um2 keep its flicker noise out of the DAC's ends} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MNDF L=14 W=2 nf=1 mult=25 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l34 lab=ndac}
C {lab_pin.sym} 580 1000 0 0 {name=l35 lab=pdac}
C {lab_pin.sym} 620 1000 0 1 {name=l36 lab=vdd}
T {feeds ndac: 25 DAC units, 10.2 uA; the sinks thus track the unit sources in ratio, and the DAC's common-mode current stays near zero over corners} 660 980 0 0 0.2 0.2 {}
C {iopin.sym} 1900 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1900 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 1900 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} 1900 120 0 0 {name=p4 lab=nb}
C {iopin.sym} 1900 160 0 0 {name=p5 lab=pb}
C {iopin.sym} 1900 200 0 0 {name=p6 lab=ndac}
C {iopin.sym} 1900 240 0 0 {name=p7 lab=pdac}
C {iopin.sym} 1900 280 0 0 {name=p8 lab=ncmp}
