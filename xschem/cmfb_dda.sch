v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_dda: differential-difference amplifier for the output CM} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pr}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {local leg: 10 uA from nb into MPR} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPR L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 30 0 0 {name=l5 sig_type=std_logic lab=pr}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=pr}
C {lab_pin.sym} 580 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {local pb reference, as in bias} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MTA L=1 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 30 0 0 {name=l9 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1140 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail A: 40 uA} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MTB L=1 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 30 0 0 {name=l13 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tail B: 40 uA} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MA1 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 350 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=ta}
T {pair A, outp side: lvt for 0.5 V inputs at 1.62 V. The drain
goes to vss, because a load here pushed it into triode when the
outputs fell and the loop latched them low (ff, high passives, 85 C)} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 320 0 0 {name=MA2 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 350 0 0 {name=l21 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 540 320 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 290 0 0 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 320 0 0 {name=l24 sig_type=std_logic lab=ta}
T {pair A, vcm side} 620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 320 0 0 {name=MB1 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 320 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 290 0 0 {name=l27 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1140 320 0 0 {name=l28 sig_type=std_logic lab=tb}
T {pair B, outn side} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=MB2 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 350 0 0 {name=l29 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1660 320 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 290 0 0 {name=l31 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1700 320 0 0 {name=l32 sig_type=std_logic lab=tb}
T {pair B, vcm side} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RL1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l33 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 670 0 0 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 640 0 0 {name=l35 sig_type=std_logic lab=vss}
T {RL1 about 16 kOhm, the load above 1 MHz: CM gain about 2.5
to cmc, cmc pole near 100 MHz with the s3 gates} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=RL2 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 610 0 0 {name=l36 sig_type=std_logic lab=mid}
C {lab_pin.sym} 560 670 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l38 sig_type=std_logic lab=vss}
T {RL2 about 48 kOhm: 64 kOhm at DC, 4x the
DC gain of RL1 alone} 620 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 640 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1120 670 0 0 {name=l44 sig_type=std_logic lab=vss}
T {5 pF bypass of RL2 above 0.7 MHz, a decade
or more below the CM crossing (25 to 70 MHz)} 1180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MS L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 610 0 0 {name=l45 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1660 640 0 0 {name=l46 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 670 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sink of 20 uA, half the vcm-side current, so cmc
sits near 0.63 V at zero CM error on 64 kOhm} 1740 680 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cmc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=nb}
