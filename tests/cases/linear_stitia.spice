* Linear stand-in for the TIA

* Every element is linear, so whatever IM3 the im3 deck reads around this cell is its own
* numerical floor. The OTA is an ideal transconductance of 80 dB at DC with poles at 10 kHz and
* 200 MHz. Its gain-bandwidth is about 100 MHz, and the loop crosses near 20 MHz at a beta of 0.2.
.subckt stitia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
* First pole, 10 kHz
g1 0 x1 inp inn 10
r1 x1 0 1k
c1 x1 0 15.9n
* Second pole, 200 MHz
g2 0 x2 x1 0 1m
r2 x2 0 1k
c2 x2 0 0.796p
* Outputs about vcm, inverting, 50 Ohm
e3p op vcm x2 0 -0.5
e3n on vcm x2 0 0.5
rop op outp 50
ron on outn 50
* Rf, Cf, Rin and Cin
rfp outp inp 2k
rfn outn inn 2k
cfp outp inp 31.6p
cfn outn inn 31.6p
rinp inp cinp 50
rinn inn cinn 50
cinp cinp 0 130p
cinn cinn 0 130p
* Loads on the other pins
rb ibias 0 10k
rc cmp 0 1meg
.ends stitia
