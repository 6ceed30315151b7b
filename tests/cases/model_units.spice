* model_units: a drawn DDA pair and a schematic one, for the model's device search
.subckt drawn_pair vdd vss outp vcm cmc ta
X0 ta outp vss ta sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X1 vss outp ta ta sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X2 cmc vcm ta ta sky130_fd_pr__pfet_01v8_lvt
+ ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X3 cmc vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X4 cmc ta vss sky130_fd_pr__res_high_po_0p35 l=15
.ends drawn_pair
.subckt schematic_pair vdd vss outp vcm cmc ta
XMA1 vss outp ta ta sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 m=1
XMA2 cmc vcm ta ta sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 m=1
.ends schematic_pair
.subckt drawn_gate vdd vss outp vcm cmc ta
X0 vss vcm ta ta sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X1 cmc outp ta ta sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X2 ta vcm cmc ta sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
.ends drawn_gate
