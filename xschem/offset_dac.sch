v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_dac: 6-bit current steering into the virtual grounds} -40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS0 L=14 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pdac}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bit 0 source: 1 unit (W=2 L=14, 0.40 uA each) in one instance, whose kit mismatch scales as 1/sqrt(W L mult); Vsd 1.3 V} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MWN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=x0}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vgn}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=dt0}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {switch to vgn, on when d0 = 1 (gate at vdd, source at 0.5 V: Vgs 1.1-1.5 V; x0 stays near 0.5 V either way)} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MWP0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=x0}
C {lab_pin.sym} 320 230 0 1 {name=l10 lab=vgp}
C {lab_pin.sym} 280 200 0 0 {name=l11 lab=db0}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
T {switch to vgp, on when d0 = 0; W=1 L=0.15 in every bit: same charge at each edge} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MIAP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=db0}
C {lab_pin.sym} -20 450 0 0 {name=l15 lab=d0}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
T {input inverter: d0 from outside (50 Ohm, 1 ns edges) -> db0} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MIAN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 520 0 1 {name=l17 lab=db0}
C {lab_pin.sym} 20 580 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l19 lab=d0}
C {lab_pin.sym} 20 550 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MIBP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 420 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l22 lab=dt0}
C {lab_pin.sym} 280 450 0 0 {name=l23 lab=db0}
C {lab_pin.sym} 320 450 0 1 {name=l24 lab=vdd}
T {second inverter: db0 -> dt0, so both switch gates come from the DAC's own drivers} 360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MIBN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 520 0 1 {name=l25 lab=dt0}
C {lab_pin.sym} 320 580 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l27 lab=db0}
C {lab_pin.sym} 320 550 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MS1 L=14 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l30 lab=x1}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=pdac}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vdd}
T {bit 1 source: 2 units} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MWN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=vgn}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=dt1}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
T {switch to vgn (d1 = 1)} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MWP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vgp}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=db1}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {switch to vgp (d1 = 0)} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MIAP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 420 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 920 480 0 1 {name=l42 lab=db1}
C {lab_pin.sym} 880 450 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 920 450 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MIAN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 520 0 1 {name=l45 lab=db1}
C {lab_pin.sym} 920 580 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 880 550 0 0 {name=l47 lab=d1}
C {lab_pin.sym} 920 550 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MIBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 420 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l50 lab=dt1}
C {lab_pin.sym} 1180 450 0 0 {name=l51 lab=db1}
C {lab_pin.sym} 1220 450 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MIBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 520 0 1 {name=l53 lab=dt1}
C {lab_pin.sym} 1220 580 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1180 550 0 0 {name=l55 lab=db1}
C {lab_pin.sym} 1220 550 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MS2 L=14 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l58 lab=x2}
C {lab_pin.sym} 1780 0 0 0 {name=l59 lab=pdac}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=vdd}
T {bit 2 source: 4 units} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MWN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 1 {name=l61 lab=x2}
C {lab_pin.sym} 1820 230 0 1 {name=l62 lab=vgn}
C {lab_pin.sym} 1780 200 0 0 {name=l63 lab=dt2}
C {lab_pin.sym} 1820 200 0 1 {name=l64 lab=vss}
T {switch to vgn (d2 = 1)} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MWP2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 1 {name=l65 lab=x2}
C {lab_pin.sym} 2120 230 0 1 {name=l66 lab=vgp}
C {lab_pin.sym} 2080 200 0 0 {name=l67 lab=db2}
C {lab_pin.sym} 2120 200 0 1 {name=l68 lab=vss}
T {switch to vgp (d2 = 0)} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MIAP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 420 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1820 480 0 1 {name=l70 lab=db2}
C {lab_pin.sym} 1780 450 0 0 {name=l71 lab=d2}
C {lab_pin.sym} 1820 450 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MIAN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 520 0 1 {name=l73 lab=db2}
C {lab_pin.sym} 1820 580 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1780 550 0 0 {name=l75 lab=d2}
C {lab_pin.sym} 1820 550 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 450 0 0 {name=MIBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 420 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2120 480 0 1 {name=l78 lab=dt2}
C {lab_pin.sym} 2080 450 0 0 {name=l79 lab=db2}
C {lab_pin.sym} 2120 450 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 550 0 0 {name=MIBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 520 0 1 {name=l81 lab=dt2}
C {lab_pin.sym} 2120 580 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2080 550 0 0 {name=l83 lab=db2}
C {lab_pin.sym} 2120 550 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MS3 L=14 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l86 lab=x3}
C {lab_pin.sym} 2680 0 0 0 {name=l87 lab=pdac}
C {lab_pin.sym} 2720 0 0 1 {name=l88 lab=vdd}
T {bit 3 source: 8 units} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MWN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 170 0 1 {name=l89 lab=x3}
C {lab_pin.sym} 2720 230 0 1 {name=l90 lab=vgn}
C {lab_pin.sym} 2680 200 0 0 {name=l91 lab=dt3}
C {lab_pin.sym} 2720 200 0 1 {name=l92 lab=vss}
T {switch to vgn (d3 = 1)} 2760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MWP3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 170 0 1 {name=l93 lab=x3}
C {lab_pin.sym} 3020 230 0 1 {name=l94 lab=vgp}
C {lab_pin.sym} 2980 200 0 0 {name=l95 lab=db3}
C {lab_pin.sym} 3020 200 0 1 {name=l96 lab=vss}
T {switch to vgp (d3 = 0)} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 450 0 0 {name=MIAP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 420 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2720 480 0 1 {name=l98 lab=db3}
C {lab_pin.sym} 2680 450 0 0 {name=l99 lab=d3}
C {lab_pin.sym} 2720 450 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 550 0 0 {name=MIAN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 520 0 1 {name=l101 lab=db3}
C {lab_pin.sym} 2720 580 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2680 550 0 0 {name=l103 lab=d3}
C {lab_pin.sym} 2720 550 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 450 0 0 {name=MIBP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 420 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3020 480 0 1 {name=l106 lab=dt3}
C {lab_pin.sym} 2980 450 0 0 {name=l107 lab=db3}
C {lab_pin.sym} 3020 450 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=MIBN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 520 0 1 {name=l109 lab=dt3}
C {lab_pin.sym} 3020 580 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2980 550 0 0 {name=l111 lab=db3}
C {lab_pin.sym} 3020 550 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MS4 L=14 W=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3620 30 0 1 {name=l114 lab=x4}
C {lab_pin.sym} 3580 0 0 0 {name=l115 lab=pdac}
C {lab_pin.sym} 3620 0 0 1 {name=l116 lab=vdd}
T {bit 4 source: 16 units} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MWN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 170 0 1 {name=l117 lab=x4}
C {lab_pin.sym} 3620 230 0 1 {name=l118 lab=vgn}
C {lab_pin.sym} 3580 200 0 0 {name=l119 lab=dt4}
C {lab_pin.sym} 3620 200 0 1 {name=l120 lab=vss}
T {switch to vgn (d4 = 1)} 3660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MWP4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 170 0 1 {name=l121 lab=x4}
C {lab_pin.sym} 3920 230 0 1 {name=l122 lab=vgp}
C {lab_pin.sym} 3880 200 0 0 {name=l123 lab=db4}
C {lab_pin.sym} 3920 200 0 1 {name=l124 lab=vss}
T {switch to vgp (d4 = 0)} 3960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 450 0 0 {name=MIAP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 420 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 3620 480 0 1 {name=l126 lab=db4}
C {lab_pin.sym} 3580 450 0 0 {name=l127 lab=d4}
C {lab_pin.sym} 3620 450 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 550 0 0 {name=MIAN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 520 0 1 {name=l129 lab=db4}
C {lab_pin.sym} 3620 580 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3580 550 0 0 {name=l131 lab=d4}
C {lab_pin.sym} 3620 550 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 450 0 0 {name=MIBP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 420 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3920 480 0 1 {name=l134 lab=dt4}
C {lab_pin.sym} 3880 450 0 0 {name=l135 lab=db4}
C {lab_pin.sym} 3920 450 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 550 0 0 {name=MIBN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 520 0 1 {name=l137 lab=dt4}
C {lab_pin.sym} 3920 580 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 3880 550 0 0 {name=l139 lab=db4}
C {lab_pin.sym} 3920 550 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MS5 L=14 W=2 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 -30 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 4520 30 0 1 {name=l142 lab=x5}
C {lab_pin.sym} 4480 0 0 0 {name=l143 lab=pdac}
C {lab_pin.sym} 4520 0 0 1 {name=l144 lab=vdd}
T {bit 5 source: 32 units (W=2 L=14, 0.40 uA each) in one instance, whose kit mismatch scales as 1/sqrt(W L mult); Vsd 1.3 V} 4560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 200 0 0 {name=MWN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 170 0 1 {name=l145 lab=x5}
C {lab_pin.sym} 4520 230 0 1 {name=l146 lab=vgn}
C {lab_pin.sym} 4480 200 0 0 {name=l147 lab=dt5}
C {lab_pin.sym} 4520 200 0 1 {name=l148 lab=vss}
T {switch to vgn (d5 = 1)} 4560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MWP5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 170 0 1 {name=l149 lab=x5}
C {lab_pin.sym} 4820 230 0 1 {name=l150 lab=vgp}
C {lab_pin.sym} 4780 200 0 0 {name=l151 lab=db5}
C {lab_pin.sym} 4820 200 0 1 {name=l152 lab=vss}
T {switch to vgp (d5 = 0)} 4860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 450 0 0 {name=MIAP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 420 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4520 480 0 1 {name=l154 lab=db5}
C {lab_pin.sym} 4480 450 0 0 {name=l155 lab=d5}
C {lab_pin.sym} 4520 450 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 550 0 0 {name=MIAN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 520 0 1 {name=l157 lab=db5}
C {lab_pin.sym} 4520 580 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 4480 550 0 0 {name=l159 lab=d5}
C {lab_pin.sym} 4520 550 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 450 0 0 {name=MIBP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 420 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 4820 480 0 1 {name=l162 lab=dt5}
C {lab_pin.sym} 4780 450 0 0 {name=l163 lab=db5}
C {lab_pin.sym} 4820 450 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 550 0 0 {name=MIBN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 520 0 1 {name=l165 lab=dt5}
C {lab_pin.sym} 4820 580 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 4780 550 0 0 {name=l167 lab=db5}
C {lab_pin.sym} 4820 550 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MKP L=8 W=6.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l169 lab=vgp}
C {lab_pin.sym} 20 830 0 1 {name=l170 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l171 lab=ndac}
C {lab_pin.sym} 20 800 0 1 {name=l172 lab=vss}
T {sink on vgp: 12.6 uA (31.5 units) off ndac (W=5 L=8 at 10 uA); Vdsat 0.31 V under 0.5 V; a separate instance from MKN so the two mismatch} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MKN L=8 W=6.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 1 {name=l173 lab=vgn}
C {lab_pin.sym} 920 830 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l175 lab=ndac}
C {lab_pin.sym} 920 800 0 1 {name=l176 lab=vss}
T {sink on vgn, matched to MKP: sigma(Vt) 0.5 mV, a few tenths of an LSB between them} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MPD L=14 W=2 nf=1 mult=24 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5420 -30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 5420 30 0 1 {name=l182 lab=pdac}
C {lab_pin.sym} 5380 0 0 0 {name=l183 lab=pdac}
C {lab_pin.sym} 5420 0 0 1 {name=l184 lab=vdd}
T {pdac diode: 24 DAC units (W=2 L=14 each): 10 uA / 24 = 0.417 uA, 0.40-0.41 uA in the DAC after MPDF's lower Vds (about -2%); long and narrow for a low gm/I (6.6/V at tt), so a unit's sigma is about 0.8% and its noise low} 5460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MND L=8 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 770 0 1 {name=l185 lab=ndac}
C {lab_pin.sym} 1820 830 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l187 lab=ndac}
C {lab_pin.sym} 1820 800 0 1 {name=l188 lab=vss}
T {ndac diode: W=5 L=8 at 25 units; each DAC sink is W=6.3 L=8 (x1.26: 31.5 units, half the 63-unit full scale); Vdsat 0.31 V under the sinks' 0.5 V} 1860 780 0 0 0.2 0.2 {}
C {iopin.sym} 5600 800 0 0 {name=p1 lab=vdd}
C {iopin.sym} 5600 840 0 0 {name=p2 lab=vss}
C {iopin.sym} 5600 880 0 0 {name=p3 lab=vgp}
C {iopin.sym} 5600 920 0 0 {name=p4 lab=vgn}
C {iopin.sym} 5600 960 0 0 {name=p5 lab=d5}
C {iopin.sym} 5600 1000 0 0 {name=p6 lab=d4}
C {iopin.sym} 5600 1040 0 0 {name=p7 lab=d3}
C {iopin.sym} 5600 1080 0 0 {name=p8 lab=d2}
C {iopin.sym} 5600 1120 0 0 {name=p9 lab=d1}
C {iopin.sym} 5600 1160 0 0 {name=p10 lab=d0}
C {iopin.sym} 5600 1200 0 0 {name=p11 lab=ndac}
C {iopin.sym} 5600 1240 0 0 {name=p12 lab=pdac}
