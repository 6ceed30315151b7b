v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rgc: modified regulated-cascode current filter, both sides} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIE1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {enable inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MIE2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSW1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nb reaches the local mirrors only in wide mode;
its gate-only load on the shared nb is one switch} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSW2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {holds every nbl mirror off in narrow mode} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNR L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=pr}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {pr leg: 20 uA, 2x the nb contract (W=4 L=1 at 10 uA)} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPR L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l22 sig_type=std_logic lab=pr}
C {lab_pin.sym} 620 290 0 0 {name=l23 sig_type=std_logic lab=pr}
C {lab_pin.sym} 620 260 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {pr diode, 2x the pb contract (W=8 L=1 at 10 uA)} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPOF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 290 0 0 {name=l27 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1220 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pulls pr to vdd when off, so every PMOS source is off} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MTA L=1 W=16 nf=1 mult=11 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 260 0 0 {name=l30 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1820 290 0 0 {name=l31 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1820 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {A's tail: 220 uA, 11 copies of MPR;
Vsd 0.3 V at slow, -40 C} 1860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MBP L=1 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 0 {name=l33 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 20 550 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=vss}
T {input CM loop: bypasses about 25 uA of the tail, so
the pair sets h to what the inputs at vcm need;
its noise is common mode and cancels} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=MAP L=1 W=240 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 0 {name=l37 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 520 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 550 0 0 {name=l39 sig_type=std_logic lab=hp}
C {lab_pin.sym} 620 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {A, inp side: lvt for gates at 0.5 V; W=240 L=1 for
gm 1.3 mS (A sets the rgc noise) and ro for gain} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=MAN L=1 W=240 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 490 0 0 {name=l41 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1180 520 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 550 0 0 {name=l43 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1220 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {A, inn side: same size, own mismatch draw} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R1P W=1 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 490 0 0 {name=l45 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1800 550 0 0 {name=l46 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1780 520 0 0 {name=l47 sig_type=std_logic lab=vss}
T {R1, about 4 kOhm: h is A's high-gain node (Cpfb),
l = h R2/(R1+R2) its low-gain node (the CG gate)} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R2P W=1 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l48 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 810 0 0 {name=l49 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=vss}
T {R2, about 16 kOhm: A_L near 13 at l, A_H near 17 at h} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 780 0 0 {name=R2N W=1 L=49.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 750 0 0 {name=l51 sig_type=std_logic lab=m}
C {lab_pin.sym} 600 810 0 0 {name=l52 sig_type=std_logic lab=ln}
C {lab_pin.sym} 580 780 0 0 {name=l53 sig_type=std_logic lab=vss}
T {R2, inn side} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=R1N W=1 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 750 0 0 {name=l54 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1200 810 0 0 {name=l55 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1180 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {R1, inn side} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 780 0 0 {name=MDM L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 750 0 0 {name=l57 sig_type=std_logic lab=m}
C {lab_pin.sym} 1780 780 0 0 {name=l58 sig_type=std_logic lab=m}
C {lab_pin.sym} 1820 810 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 780 0 0 {name=l60 sig_type=std_logic lab=vss}
T {CM load at the chain's midpoint, a differential ground: it sets
h's level (Vgs near 0.56 V plus 0.1 V on the chain) at a few kOhm,
so the CM loop has one dominant pole (at ncm); an h set by current
sources alone made a second pole near 100 kHz and the loop rang} 1860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MREFN L=1 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 0 {name=l61 sig_type=std_logic lab=nl}
C {lab_pin.sym} -20 1040 0 0 {name=l62 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 1070 0 0 {name=l63 sig_type=std_logic lab=sl}
C {lab_pin.sym} 20 1040 0 0 {name=l64 sig_type=std_logic lab=vss}
T {degenerated reference of the load sinks: 20 uA, 3 units} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=RREF W=1 L=36.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1010 0 0 {name=l65 sig_type=std_logic lab=sl}
C {lab_pin.sym} 600 1070 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1040 0 0 {name=l67 sig_type=std_logic lab=vss}
T {about 11.7 kOhm: same I R drop as RDP (16/3 times)} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MREFP L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1010 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l69 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1220 1070 0 0 {name=l70 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1220 1040 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {feeds the reference: 20 uA} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MNLO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1010 0 0 {name=l72 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1780 1040 0 0 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 1070 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1040 0 0 {name=l75 sig_type=std_logic lab=vss}
T {holds the sinks off in narrow mode} 1860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MLFP L=1 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 0 {name=l76 sig_type=std_logic lab=hp}
C {lab_pin.sym} -20 1300 0 0 {name=l77 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 1330 0 0 {name=l78 sig_type=std_logic lab=slp}
C {lab_pin.sym} 20 1300 0 0 {name=l79 sig_type=std_logic lab=vss}
T {load sink, 100 uA, 16 units over 2.2 kOhm: an undegenerated
sink here was the largest noise source (flicker and 4kT gamma gm);
degenerated, RDP sets its noise near 4kT/RDP} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MLFN L=1 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1270 0 0 {name=l80 sig_type=std_logic lab=hn}
C {lab_pin.sym} 580 1300 0 0 {name=l81 sig_type=std_logic lab=nl}
C {lab_pin.sym} 620 1330 0 0 {name=l82 sig_type=std_logic lab=sln}
C {lab_pin.sym} 620 1300 0 0 {name=l83 sig_type=std_logic lab=vss}
T {load sink, inn side} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=RDP W=1 L=6.77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l84 sig_type=std_logic lab=slp}
C {lab_pin.sym} 1200 1330 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1300 0 0 {name=l86 sig_type=std_logic lab=vss}
T {about 2.2 kOhm, 0.22 V: the sink keeps 0.35 V of Vds at tt} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1300 0 0 {name=RDN W=1 L=6.77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l87 sig_type=std_logic lab=sln}
C {lab_pin.sym} 1800 1330 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1300 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1560 0 0 {name=MCGP L=0.9 W=30 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1530 0 0 {name=l90 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 1560 0 0 {name=l91 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1590 0 0 {name=l92 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1560 0 0 {name=l93 sig_type=std_logic lab=vss}
T {common gate, native (nfet_03v3_nvt): Vgs near 0.15 V puts
its gate, and A's drains, near 0.65 V, where an lvt CG would
need 1.1 V above A's 1.2 V source; 45 uA, gm 0.7 mS, so the
input is 1/(gm (1 + A_L)), about 90 Ohm} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1560 0 0 {name=MCGN L=0.9 W=30 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1530 0 0 {name=l94 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 1560 0 0 {name=l95 sig_type=std_logic lab=ln}
C {lab_pin.sym} 620 1590 0 0 {name=l96 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 1560 0 0 {name=l97 sig_type=std_logic lab=vss}
T {common gate, inn side} 660 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1560 0 0 {name=RXP W=1 L=26.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l98 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1200 1590 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1560 0 0 {name=l100 sig_type=std_logic lab=vss}
T {input DC sink, about 8.6 kOhm: 58 uA at 0.5 V; a resistor
makes less noise than an NMOS sink, and the CM loop makes
the CG current match whatever it draws} 1260 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1560 0 0 {name=RXN W=1 L=26.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1530 0 0 {name=l101 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1800 1590 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1560 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=CWP model=cap_mim_m3_1 W=25 L=25 MF=40 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l104 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1850 0 0 {name=l105 sig_type=std_logic lab=vss}
T {Cwin 50 pF: the input shunt of the biquad (eq. 4.3 of the thesis)} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1820 0 0 {name=CWN model=cap_mim_m3_1 W=25 L=25 MF=40 spiceprefix=X}
C {lab_pin.sym} 600 1790 0 0 {name=l106 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 1850 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1820 0 0 {name=CLP model=cap_mim_m3_1 W=40 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 0 {name=l108 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1200 1850 0 0 {name=l109 sig_type=std_logic lab=inp}
T {C' 3.5 pF across the CG's vgs: with R2 it makes the
input inductive, the second pole of the biquad} 1260 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1820 0 0 {name=CLN model=cap_mim_m3_1 W=40 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 0 {name=l110 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1800 1850 0 0 {name=l111 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CFP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l112 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 2110 0 0 {name=l113 sig_type=std_logic lab=hn}
T {Cpfb 2 pF, inp to the other side h: positive feedback
that raises Q to Butterworth; Cwin - Cpfb (A_H - 1) stays
above 15 pF at every corner} 60 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2080 0 0 {name=CFN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2050 0 0 {name=l114 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 2110 0 0 {name=l115 sig_type=std_logic lab=hp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2080 0 0 {name=MDP L=1 W=4 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2050 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l117 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 2110 0 0 {name=l118 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 2080 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {mirror diode, lvt: dp near 1.1 V leaves the CG 0.6 V of Vds
(a pfet_01v8 diode put it in triode)} 1260 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2080 0 0 {name=MOP L=1 W=4 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2050 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2080 0 0 {name=l121 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 2110 0 0 {name=l122 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1820 2080 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {mirror output, 12:10 with the Vds difference, about 1.24: restores
the in-band current that the input impedance and the switch take;
crossed to vgn, because a current drawn from inp raises the CG current,
and narrow draws it from vgp: both modes keep one sign} 1860 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MDN L=1 W=4 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2310 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l125 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 2370 0 0 {name=l126 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 2340 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2340 0 0 {name=MON L=1 W=4 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2310 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2340 0 0 {name=l129 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 2370 0 0 {name=l130 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 2340 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=MOFP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2310 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2340 0 0 {name=l133 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 2370 0 0 {name=l134 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 2340 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {mirror off in narrow mode: high impedance at vgp} 1260 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2340 0 0 {name=MOFN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2310 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2340 0 0 {name=l137 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 2370 0 0 {name=l138 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1820 2340 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=RVP W=1 L=31.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l140 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 2630 0 0 {name=l141 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 2600 0 0 {name=l142 sig_type=std_logic lab=vss}
T {virtual-ground DC sink, about 10.2 kOhm (49 uA): 90% of the
mirrored bias, tracking it through the resistor corner;
its 10 kOhm also holds the drive impedance low, which flattens beta} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2600 0 0 {name=RVN W=1 L=31.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2570 0 0 {name=l143 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 600 2630 0 0 {name=l144 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 580 2600 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MVSW L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2570 0 0 {name=l146 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1180 2600 0 0 {name=l147 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 2630 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l149 sig_type=std_logic lab=vss}
T {switches both sinks at their vss end (100 uA, about 10 mV); at W=20
its Vds sat so near zero that the kit's model gave its thermal
noise as nan (fast, -40 C), and the noise groups could not be read} 1260 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MVTP L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2570 0 0 {name=l150 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1780 2600 0 0 {name=l151 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1820 2630 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2600 0 0 {name=l153 sig_type=std_logic lab=vss}
T {servo trim: the rest of the mirrored current, a few uA} 1860 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MVTN L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2830 0 0 {name=l154 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 2860 0 0 {name=l155 sig_type=std_logic lab=sv}
C {lab_pin.sym} 20 2890 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2860 0 0 {name=RAP W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2830 0 0 {name=l158 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 2890 0 0 {name=l159 sig_type=std_logic lab=xc}
C {lab_pin.sym} 580 2860 0 0 {name=l160 sig_type=std_logic lab=vss}
T {input CM sense, about 16 kOhm a side} 660 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2860 0 0 {name=RAN W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2830 0 0 {name=l161 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 2890 0 0 {name=l162 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1180 2860 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2860 0 0 {name=MTC L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2830 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2860 0 0 {name=l165 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1820 2890 0 0 {name=l166 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1820 2860 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {CMFB tail, 20 uA} 1860 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3120 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3090 0 0 {name=l168 sig_type=std_logic lab=tc}
C {lab_pin.sym} -20 3120 0 0 {name=l169 sig_type=std_logic lab=xc}
C {lab_pin.sym} 20 3150 0 0 {name=l170 sig_type=std_logic lab=cd}
C {lab_pin.sym} 20 3120 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {CMFB pair, sense side} 60 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3120 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3090 0 0 {name=l172 sig_type=std_logic lab=tc}
C {lab_pin.sym} 580 3120 0 0 {name=l173 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 3150 0 0 {name=l174 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 620 3120 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {CMFB pair, vcm side: ncm rises with the input CM} 660 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=MCD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 3090 0 0 {name=l176 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1180 3120 0 0 {name=l177 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1220 3150 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3120 0 0 {name=l179 sig_type=std_logic lab=vss}
T {CMFB mirror} 1260 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3120 0 0 {name=MCO L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 3090 0 0 {name=l180 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1780 3120 0 0 {name=l181 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1820 3150 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3120 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3380 0 0 {name=CCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l184 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 0 3410 0 0 {name=l185 sig_type=std_logic lab=vss}
T {1.8 pF: the CM loop's dominant pole} 60 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3380 0 0 {name=MCDO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3350 0 0 {name=l186 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 580 3380 0 0 {name=l187 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 3410 0 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3380 0 0 {name=l189 sig_type=std_logic lab=vss}
T {ncm low when off} 660 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3380 0 0 {name=RVCP W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3350 0 0 {name=l190 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1200 3410 0 0 {name=l191 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 3380 0 0 {name=l192 sig_type=std_logic lab=vss}
T {virtual-ground CM sense, about 32 kOhm a side} 1260 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 3380 0 0 {name=RVCN W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3350 0 0 {name=l193 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1800 3410 0 0 {name=l194 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1780 3380 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=MTS L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3610 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3640 0 0 {name=l197 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 3670 0 0 {name=l198 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 3640 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {servo tail, 5 uA} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3640 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3610 0 0 {name=l200 sig_type=std_logic lab=ts}
C {lab_pin.sym} 580 3640 0 0 {name=l201 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 3670 0 0 {name=l202 sig_type=std_logic lab=sd}
C {lab_pin.sym} 620 3640 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {servo pair, sense side} 660 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3640 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 3610 0 0 {name=l204 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1180 3640 0 0 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 3670 0 0 {name=l206 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1220 3640 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {servo pair, vcm side: sv rises with the virtual-ground CM} 1260 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3640 0 0 {name=MS3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 3610 0 0 {name=l208 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1780 3640 0 0 {name=l209 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1820 3670 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3640 0 0 {name=l211 sig_type=std_logic lab=vss}
T {servo mirror} 1860 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MS4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3870 0 0 {name=l212 sig_type=std_logic lab=sv}
C {lab_pin.sym} -20 3900 0 0 {name=l213 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 3930 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3900 0 0 {name=CSV model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3870 0 0 {name=l216 sig_type=std_logic lab=sv}
C {lab_pin.sym} 600 3930 0 0 {name=l217 sig_type=std_logic lab=vss}
T {3.2 pF: a slow servo, well inside the TIA CM loop} 660 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3900 0 0 {name=MSVO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 3870 0 0 {name=l218 sig_type=std_logic lab=sv}
C {lab_pin.sym} 1180 3900 0 0 {name=l219 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 3930 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3900 0 0 {name=l221 sig_type=std_logic lab=vss}
T {sv low when off} 1260 3940 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=inn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vgp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vgn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=nb}
