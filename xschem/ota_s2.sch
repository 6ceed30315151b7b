v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M5 L=0.5 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s5}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {CS on o1p: 2 of M3s 6 fingers with 3 x Rdeg, so it mirrors s1s
load at 100 uA (no tail)} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M6 L=0.5 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=s6}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {CS on o1n, as M5} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=Rd5a W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1120 30 0 0 {name=l10 sig_type=std_logic lab=s5b}
C {lab_pin.sym} 1100 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {3 Rdeg units in series (units of Rdeg3): 1/3 of the current at
the same Vgs} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=Rd5b W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l12 sig_type=std_logic lab=s5b}
C {lab_pin.sym} 1680 30 0 0 {name=l13 sig_type=std_logic lab=s5c}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=Rd5c W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l15 sig_type=std_logic lab=s5c}
C {lab_pin.sym} 0 350 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 320 0 0 {name=Rd6a W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 290 0 0 {name=l18 sig_type=std_logic lab=s6}
C {lab_pin.sym} 560 350 0 0 {name=l19 sig_type=std_logic lab=s6b}
C {lab_pin.sym} 540 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {3 x Rdeg units, o2n side} 620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 320 0 0 {name=Rd6b W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 290 0 0 {name=l21 sig_type=std_logic lab=s6b}
C {lab_pin.sym} 1120 350 0 0 {name=l22 sig_type=std_logic lab=s6c}
C {lab_pin.sym} 1100 320 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 320 0 0 {name=Rd6c W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 290 0 0 {name=l24 sig_type=std_logic lab=s6c}
C {lab_pin.sym} 1680 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 320 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M7 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 0 {name=l27 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -20 640 0 0 {name=l28 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 610 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {load: diode for CM through Rb2, a current source for DM; lvt
keeps o2 near 1.1 V} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 640 0 0 {name=M8 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 670 0 0 {name=l31 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 540 640 0 0 {name=l32 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 610 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 640 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {load, o2n side} 620 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 640 0 0 {name=Rb2p W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 610 0 0 {name=l35 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1120 670 0 0 {name=l36 sig_type=std_logic lab=y}
C {lab_pin.sym} 1100 640 0 0 {name=l37 sig_type=std_logic lab=vss}
T {Rb2 about 8 kOhm sets the DM gain (about 2.7) and keeps the s2
pole near 75 MHz, twice the crossing} 1180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 640 0 0 {name=Rb2n W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 610 0 0 {name=l38 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1680 670 0 0 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 1660 640 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Rb2, o2n side; y is the CM node of o2 and biases s3s PMOS} 1740 680 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=o1p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=o1n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=o2p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=o2n}
