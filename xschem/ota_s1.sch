v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=1 W=8 nf=1 mult=60 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail: 60 x the pb reference (W=8 L=1, 10 uA) = 600 uA; L=1 as
the reference} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M1 L=2 W=960 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 30 0 0 {name=l5 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -30 0 0 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=cs}
T {input (inp side): lvt for headroom at 0.5 V CM and 1.62 V; L=2
for ro (45 uS at 300 uA, twice L=1); 1920 um2 for offset and
flicker; gm about 3.2 mS} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M2 L=2 W=960 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 30 0 0 {name=l9 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1140 -30 0 0 {name=l11 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1140 0 0 0 {name=l12 sig_type=std_logic lab=cs}
T {input (inn side): separate instance of M1 so that the pair
mismatches} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M3 L=0.5 W=96 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 0 {name=l13 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 1700 30 0 0 {name=l15 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1700 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {load: 300 uA, gate on the CM node x; lvt so that Vgs + I Rdeg
keeps o1 near 0.72 V and M1 saturated at 85 C; 16 um fingers,
mirrored by s2 and the ff device} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M4 L=0.5 W=96 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {load, o1n side, as M3} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 320 0 0 {name=Rdeg3 W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 290 0 0 {name=l21 sig_type=std_logic lab=s3}
C {lab_pin.sym} 560 350 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l23 sig_type=std_logic lab=vss}
T {Rdeg about 360 Ohm (105 mV), the unit that s2 and the ff
device copy; w=5.73 l=5 (29 um2): its mismatch, not the pair,
set the offset at 0.5 um2; more drop would push M1 out of
saturation when hot} 620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 320 0 0 {name=Rdeg4 W=5.73 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 290 0 0 {name=l24 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1120 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 320 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Rdeg, o1n side} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 320 0 0 {name=Rb1p W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 290 0 0 {name=l27 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1680 350 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 1660 320 0 0 {name=l29 sig_type=std_logic lab=vss}
T {Rb1 about 200 kOhm, well above r_out1 (about 13 kOhm): the
loads are diodes for CM through it at DC and set o1 CM; x is
the CM node of o1 and a DM ground} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=Rb1n W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l30 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 0 670 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 640 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Rb1, o1n side} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=Rcp W=1.41 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 610 0 0 {name=l33 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 560 670 0 0 {name=l34 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 540 640 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Rc about 560 Ohm in series with Cc from o1 to x: above the
zero s1 flattens to gm1 Rc, about 1.8; x, not the loads gates,
takes the branch, so Rc noise stays out of the loads} 620 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 640 0 0 {name=Rcn W=1.41 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 610 0 0 {name=l36 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1120 670 0 0 {name=l37 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 1100 640 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Rc, o1n side} 1180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 640 0 0 {name=Ccp model=cap_mim_m3_1 W=25 L=25 MF=6 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l39 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 1680 670 0 0 {name=l40 sig_type=std_logic lab=x}
T {Cc 6 x 1.27 pF: pole 1/(2 pi r_out1 Cc) near 1.6 MHz, zero
1/(2 pi Rc Cc) near 38 MHz at the loop crossing; bottom plate
on the quiet CM node} 1740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=Ccn model=cap_mim_m3_1 W=25 L=25 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l41 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 0 990 0 0 {name=l42 sig_type=std_logic lab=x}
T {Cc, o1n side} 60 1000 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=o1p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=o1n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=pb}
