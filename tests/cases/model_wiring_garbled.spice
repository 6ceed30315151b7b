* Extracted ota for the model's wiring test
.subckt ota vdd vss inp inn outp outn cmc nb pb
X1 o1p inp xs1_cs xs1_cs sky130_fd_pr__pfet_01v8_lvt w=20 l=2
Cw0 inp o1p 2.0e-15
Cw1 xs1_cs vss 5.0e-15
Cw2 xs1_x xs1_rcp 1.0e-13
Cw3 xs1_s3 vss 7.0e-15
Cw4 outp xs2_y 3.0e-1x
.ends ota
.subckt bias vdd vss
Cw9 vdd vss 1e-12
.ends bias
