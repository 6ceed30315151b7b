v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M9 L=0.5 W=90 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {main CS: 9 fingers of M7s 10 um, about 520 uA at its larger
Vds; gm about 3.3 mS} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M10 L=0.5 W=90 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 580 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {main CS, outn side} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M11 L=1 W=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {fixed sink: 20 x the nb reference = 200 uA, so that the cmc
trim keeps 50-180 uA of range from slow to fast} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M12 L=1 W=4 nf=1 mult=20 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fixed sink, outn side} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M13 L=0.18 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {CM trim: about 137 uA at cmc near 0.64 V (69 uA at slow, 194
at fast); short L keeps its gate small, so the cmc pole sits
near 100 MHz; cmc up sinks more} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 320 0 0 {name=M14 L=0.18 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 290 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 320 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 580 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {CM trim, outn side} 620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 320 0 0 {name=M15 L=0.5 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 290 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 320 0 0 {name=l26 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1140 350 0 0 {name=l27 sig_type=std_logic lab=s15}
C {lab_pin.sym} 1140 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {feedforward on outp from the other sides o1 (o1n): 4 of M3s 6
fingers on 1.5 Rdeg, about 190 uA} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=M16 L=0.5 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 290 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 320 0 0 {name=l30 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1700 350 0 0 {name=l31 sig_type=std_logic lab=s16}
C {lab_pin.sym} 1700 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {feedforward on outn from o1p} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=Rd15a W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l33 sig_type=std_logic lab=s15}
C {lab_pin.sym} 0 670 0 0 {name=l34 sig_type=std_logic lab=s15b}
C {lab_pin.sym} -20 640 0 0 {name=l35 sig_type=std_logic lab=vss}
T {1.5 Rdeg: one unit plus two in parallel, the units of Rdeg3} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=Rd15b W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 610 0 0 {name=l36 sig_type=std_logic lab=s15b}
C {lab_pin.sym} 560 670 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 640 0 0 {name=Rd15c W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 610 0 0 {name=l39 sig_type=std_logic lab=s15b}
C {lab_pin.sym} 1120 670 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 640 0 0 {name=Rd16a W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 610 0 0 {name=l42 sig_type=std_logic lab=s16}
C {lab_pin.sym} 1680 670 0 0 {name=l43 sig_type=std_logic lab=s16b}
C {lab_pin.sym} 1660 640 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1.5 Rdeg, outn side} 1740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=Rd16b W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l45 sig_type=std_logic lab=s16b}
C {lab_pin.sym} 0 990 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 960 0 0 {name=Rd16c W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 930 0 0 {name=l48 sig_type=std_logic lab=s16b}
C {lab_pin.sym} 560 990 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l50 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=o2p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=o2n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=o1p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=o1n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=cmc}
C {iopin.sym} -400 360 0 0 {name=p10 lab=nb}
