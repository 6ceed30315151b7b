v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors of the 10 uA bench current} -40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode: W=4 L=1 as the nb diode, so every copy is 1:1; its own diode keeps the ibias pin's parasitics off nb} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPBF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {feeds pb: 10 uA, 1:1 copy of MREF (L=1: Vds 0.6 V vs 0.72 V, about 1% apart at tt; 0.31 V at slow, still saturated)} 60 180 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MPDF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=pdac}
C {lab_pin.sym} 20 830 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {feeds pdac: 10 uA, 1:1 copy of MREF (Vds = pdac, 0.51 V at tt, 0.22 V at slow: above its 0.11 V Vdsat)} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPD L=14 W=2 nf=1 mult=24 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l30 lab=pdac}
C {lab_pin.sym} 580 800 0 0 {name=l31 lab=pdac}
C {lab_pin.sym} 620 800 0 1 {name=l32 lab=vdd}
T {pdac diode: 24 DAC units (W=2 L=14 each): 10 uA / 24 = 0.417 uA, 0.40-0.41 uA in the DAC after MPDF's lower Vds (about -2%); long and narrow for a low gm/I (6.6/V at tt), so a unit's sigma is about 0.8% and its noise low} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MNDF L=14 W=2 nf=1 mult=25 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l34 lab=ndac}
C {lab_pin.sym} 580 1000 0 0 {name=l35 lab=pdac}
C {lab_pin.sym} 620 1000 0 1 {name=l36 lab=vdd}
T {feeds ndac: 25 DAC units, 10.2 uA; the sinks thus track the unit sources in ratio, and the DAC's common-mode current stays near zero over corners} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MND L=8 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l37 lab=ndac}
C {lab_pin.sym} 20 1030 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l39 lab=ndac}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=vss}
T {ndac diode: W=5 L=8 at 25 units; each DAC sink is W=6.3 L=8 (x1.26: 31.5 units, half the 63-unit full scale); Vdsat 0.31 V under the sinks' 0.5 V} 60 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 0 0 0 {name=Cw_nb m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -30 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 1300 30 0 1 {name=l42 lab=vss}
T {estimated wire load: nb runs to s3, the DDA and the comparator area} 1320 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 200 0 0 {name=Cw_pb m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 170 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 1300 230 0 1 {name=l44 lab=vdd}
T {estimated wire load: pb runs to s1's tails} 1320 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 400 0 0 {name=Cw_pdac m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 370 0 1 {name=l45 lab=pdac}
C {lab_pin.sym} 1300 430 0 1 {name=l46 lab=vdd}
T {estimated wire load} 1320 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 600 0 0 {name=Cw_ndac m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 570 0 1 {name=l47 lab=ndac}
C {lab_pin.sym} 1300 630 0 1 {name=l48 lab=vss}
T {estimated wire load} 1320 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 800 0 0 {name=Cw_ncmp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 770 0 1 {name=l49 lab=ncmp}
C {lab_pin.sym} 1300 830 0 1 {name=l50 lab=vss}
T {estimated wire load} 1320 790 0 0 0.2 0.2 {}
C {iopin.sym} 1900 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1900 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 1900 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} 1900 120 0 0 {name=p4 lab=nb}
C {iopin.sym} 1900 160 0 0 {name=p5 lab=pb}
C {iopin.sym} 1900 200 0 0 {name=p6 lab=ndac}
C {iopin.sym} 1900 240 0 0 {name=p7 lab=pdac}
C {iopin.sym} 1900 280 0 0 {name=p8 lab=ncmp}
