v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=clk}
C {iopin.sym} -400 200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=cmp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ncmp}
T {offset_comp: preamp, StrongARM latch and SR latch} -400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpc1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clk input inverter: minimum L, 2:1 P/N for a mid-rail trip} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mnc1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {clk input inverter, N side} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mpe1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {en input inverter} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mne1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {en input inverter, N side} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpe2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=enq}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {en buffered (enq = en): drives the bias switches} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mne2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=enq}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
T {en buffer, N side} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mpg1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=ng1}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}
T {NOR gate, series PMOS twice the width: drives the latch tail and 4 reset PMOS (about 15 fF)} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=Mpg2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 130 0 0 {name=l29 lab=clkl}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 920 70 0 0 {name=l31 lab=ng1}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vdd}
T {NOR gate, series PMOS} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mng1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=clkl}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
T {NOR gate, parallel NMOS} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mng2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 70 0 0 {name=l37 lab=clkl}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l40 lab=vss}
T {NOR gate, parallel NMOS} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Msw L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=ncmp}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=enq}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=dsw}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {en switch in the drain of the diode: its drop leaves ncmp (the gate) at Vgs(10 uA), so it may be weak at slow, -40 C (up to 0.6 V drop keeps Mdn saturated); L=0.5 for low leakage when off} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mdn L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 0 {name=l45 lab=dsw}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=ncmp}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=vss}
T {own diode for the 10 uA from the bias cell: nfet W=4 L=1 per the bias contract, gate on ncmp, drain through Msw} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=Mpass L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=ncmp}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=enq}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=vss}
T {gate-line pass switch (no DC current): lvt so that it still conducts at Vgs = 1.62 - 0.85 V (slow, -40 C)} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=Mnoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 0 {name=l53 lab=nd}
C {lab_pin.sym} 280 560 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 320 590 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 560 0 0 {name=l56 lab=vss}
T {en low pulls nd to vss: every mirror fully off} 340 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mn1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=nd}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l60 lab=vss}
T {1:1 mirror, 10 uA into the PMOS diode} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mpd L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 430 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 620 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=vdd}
T {PMOS diode, 10 uA: pfet W=8 L=1 as the bias contract} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Mpoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 430 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 880 400 0 0 {name=l66 lab=enq}
C {lab_pin.sym} 920 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l68 lab=vdd}
T {en low pulls pd to vdd: tail off} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mtail L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 430 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 1220 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l72 lab=vdd}
T {preamp tail 4 x 10 uA = 40 uA: 4 fingers of the W=8 L=1 unit; with the 10 uA PMOS diode leg and the 10 uA ncmp leg, 60 uA on} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=Mpa L=1 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 430 0 0 {name=l73 lab=xa}
C {lab_pin.sym} 1480 400 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 1520 370 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 1520 400 0 0 {name=l76 lab=vdd}
T {preamp pair, inp side: 320 um2 for an offset sigma near 0.7 mV; bulk on vdd, so the body effect lifts the source about 0.15 V and the pair stays saturated at fast, 85 C} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=Mpb L=1 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 430 0 0 {name=l77 lab=xb}
C {lab_pin.sym} 1780 400 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 1820 370 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 1820 400 0 0 {name=l80 lab=vdd}
T {preamp pair, inn side: same size, own mismatch draw} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=Rla W=1.41 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l81 lab=xa}
C {lab_pin.sym} 1500 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l83 lab=vss}
T {load, about 32 kOhm (res_high_po 1.41 x 140): 20 uA x R = 0.64 V sets the latch input CM and keeps the pair saturated; gain (gm/Id) I R near 9} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=Rlb W=1.41 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l84 lab=xb}
C {lab_pin.sym} 1800 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=vss}
T {load, inn side, same size} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=Mt L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 870 0 0 {name=l87 lab=ts}
C {lab_pin.sym} 2380 900 0 0 {name=l88 lab=clkl}
C {lab_pin.sym} 2420 930 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l90 lab=vss}
T {latch tail switch: fast regeneration start} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 800 0 0 {name=Mia L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 770 0 0 {name=l91 lab=da}
C {lab_pin.sym} 2180 800 0 0 {name=l92 lab=xb}
C {lab_pin.sym} 2220 830 0 0 {name=l93 lab=ts}
C {lab_pin.sym} 2220 800 0 0 {name=l94 lab=vss}
T {latch input, xb side (xb rises when inp > inn: da, oa fall); W L = 8 um2 so its offset, divided by the preamp gain, stays near 0.3 mV; lvt for overdrive at a 0.60-0.67 V input CM (slow, -40 C)} 2240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 800 0 0 {name=Mib L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 770 0 0 {name=l95 lab=db}
C {lab_pin.sym} 2580 800 0 0 {name=l96 lab=xa}
C {lab_pin.sym} 2620 830 0 0 {name=l97 lab=ts}
C {lab_pin.sym} 2620 800 0 0 {name=l98 lab=vss}
T {latch input, xa side: same size, own draw} 2640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 650 0 0 {name=Mca L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 620 0 0 {name=l99 lab=oa}
C {lab_pin.sym} 2180 650 0 0 {name=l100 lab=ob}
C {lab_pin.sym} 2220 680 0 0 {name=l101 lab=da}
C {lab_pin.sym} 2220 650 0 0 {name=l102 lab=vss}
T {cross-coupled NMOS, W L = 0.6 um2: its mismatch, seen through the preamp gain, stays below 0.3 mV} 2240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 650 0 0 {name=Mcb L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 620 0 0 {name=l103 lab=ob}
C {lab_pin.sym} 2580 650 0 0 {name=l104 lab=oa}
C {lab_pin.sym} 2620 680 0 0 {name=l105 lab=db}
C {lab_pin.sym} 2620 650 0 0 {name=l106 lab=vss}
T {cross-coupled NMOS, as Mca} 2640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=Mxa L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 530 0 0 {name=l107 lab=oa}
C {lab_pin.sym} 2180 500 0 0 {name=l108 lab=ob}
C {lab_pin.sym} 2220 470 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2220 500 0 0 {name=l110 lab=vdd}
T {cross-coupled PMOS, W L = 0.6 um2} 2240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=Mxb L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 530 0 0 {name=l111 lab=ob}
C {lab_pin.sym} 2580 500 0 0 {name=l112 lab=oa}
C {lab_pin.sym} 2620 470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2620 500 0 0 {name=l114 lab=vdd}
T {cross-coupled PMOS, as Mxa} 2640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=Mra L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 530 0 0 {name=l115 lab=oa}
C {lab_pin.sym} 1980 500 0 0 {name=l116 lab=clkl}
C {lab_pin.sym} 2020 470 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=l118 lab=vdd}
T {reset: oa to vdd while clkl low} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=Mrb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 530 0 0 {name=l119 lab=ob}
C {lab_pin.sym} 2780 500 0 0 {name=l120 lab=clkl}
C {lab_pin.sym} 2820 470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2820 500 0 0 {name=l122 lab=vdd}
T {reset: ob to vdd} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=Mrc L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 730 0 0 {name=l123 lab=da}
C {lab_pin.sym} 1980 700 0 0 {name=l124 lab=clkl}
C {lab_pin.sym} 2020 670 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2020 700 0 0 {name=l126 lab=vdd}
T {reset: da to vdd (no memory between decisions)} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=Mrd L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 730 0 0 {name=l127 lab=db}
C {lab_pin.sym} 2780 700 0 0 {name=l128 lab=clkl}
C {lab_pin.sym} 2820 670 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2820 700 0 0 {name=l130 lab=vdd}
T {reset: db to vdd} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=Mpba L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 430 0 0 {name=l131 lab=ia}
C {lab_pin.sym} 2980 400 0 0 {name=l132 lab=oa}
C {lab_pin.sym} 3020 370 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l134 lab=vdd}
T {buffer inverter on oa: same load on both sides whatever the held state; trip point skewed low (strong P, weak N) so the common-mode dip of oa and ob at the start of a decision never sets both} 3040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=Mnba L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 520 0 0 {name=l135 lab=ia}
C {lab_pin.sym} 2980 550 0 0 {name=l136 lab=oa}
C {lab_pin.sym} 3020 580 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3020 550 0 0 {name=l138 lab=vss}
T {buffer inverter on oa, weak N side (L=1): trip near 0.5 V} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=Mpbb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 930 0 0 {name=l139 lab=ib}
C {lab_pin.sym} 2980 900 0 0 {name=l140 lab=ob}
C {lab_pin.sym} 3020 870 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 3020 900 0 0 {name=l142 lab=vdd}
T {buffer inverter on ob, as on oa} 3040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1050 0 0 {name=Mnbb L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 1020 0 0 {name=l143 lab=ib}
C {lab_pin.sym} 2980 1050 0 0 {name=l144 lab=ob}
C {lab_pin.sym} 3020 1080 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 3020 1050 0 0 {name=l146 lab=vss}
T {buffer inverter on ob, weak N side} 3040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 400 0 0 {name=Msp1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 430 0 0 {name=l147 lab=s1}
C {lab_pin.sym} 3280 400 0 0 {name=l148 lab=ia}
C {lab_pin.sym} 3320 370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3320 400 0 0 {name=l150 lab=vdd}
T {NOR qb = !(ia | q), series PMOS} 3340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 550 0 0 {name=Msp2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 580 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 3280 550 0 0 {name=l152 lab=q}
C {lab_pin.sym} 3320 520 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 3320 550 0 0 {name=l154 lab=vdd}
T {NOR qb, series PMOS} 3340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 550 0 0 {name=Msn1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 520 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 3580 550 0 0 {name=l156 lab=ia}
C {lab_pin.sym} 3620 580 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3620 550 0 0 {name=l158 lab=vss}
T {NOR qb, parallel NMOS} 3640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 550 0 0 {name=Msn2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 520 0 0 {name=l159 lab=qb}
C {lab_pin.sym} 3880 550 0 0 {name=l160 lab=q}
C {lab_pin.sym} 3920 580 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3920 550 0 0 {name=l162 lab=vss}
T {NOR qb, parallel NMOS} 3940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 900 0 0 {name=Msp3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 930 0 0 {name=l163 lab=s2}
C {lab_pin.sym} 3280 900 0 0 {name=l164 lab=ib}
C {lab_pin.sym} 3320 870 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 3320 900 0 0 {name=l166 lab=vdd}
T {NOR q = !(ib | qb), series PMOS} 3340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1050 0 0 {name=Msp4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1080 0 0 {name=l167 lab=q}
C {lab_pin.sym} 3280 1050 0 0 {name=l168 lab=qb}
C {lab_pin.sym} 3320 1020 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 3320 1050 0 0 {name=l170 lab=vdd}
T {NOR q, series PMOS} 3340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1050 0 0 {name=Msn3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1020 0 0 {name=l171 lab=q}
C {lab_pin.sym} 3580 1050 0 0 {name=l172 lab=ib}
C {lab_pin.sym} 3620 1080 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3620 1050 0 0 {name=l174 lab=vss}
T {NOR q, parallel NMOS} 3640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1050 0 0 {name=Msn4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3920 1020 0 0 {name=l175 lab=q}
C {lab_pin.sym} 3880 1050 0 0 {name=l176 lab=qb}
C {lab_pin.sym} 3920 1080 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3920 1050 0 0 {name=l178 lab=vss}
T {NOR q, parallel NMOS} 3940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 550 0 0 {name=Mpo L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 580 0 0 {name=l179 lab=cmp}
C {lab_pin.sym} 4180 550 0 0 {name=l180 lab=qb}
C {lab_pin.sym} 4220 520 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 4220 550 0 0 {name=l182 lab=vdd}
T {output inverter, drives the pin and its wire} 4240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=Mno L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 670 0 0 {name=l183 lab=cmp}
C {lab_pin.sym} 4180 700 0 0 {name=l184 lab=qb}
C {lab_pin.sym} 4220 730 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 4220 700 0 0 {name=l186 lab=vss}
T {output inverter, N side} 4240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1050 0 0 {name=Mpd2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1080 0 0 {name=l187 lab=qd}
C {lab_pin.sym} 4180 1050 0 0 {name=l188 lab=q}
C {lab_pin.sym} 4220 1020 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 4220 1050 0 0 {name=l190 lab=vdd}
T {dummy inverter on q: q and qb loaded alike} 4240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1200 0 0 {name=Mnd2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1170 0 0 {name=l191 lab=qd}
C {lab_pin.sym} 4180 1200 0 0 {name=l192 lab=q}
C {lab_pin.sym} 4220 1230 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 4220 1200 0 0 {name=l194 lab=vss}
T {dummy inverter on q, N side} 4240 1140 0 0 0.2 0.2 {}
