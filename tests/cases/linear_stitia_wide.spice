* Linear stand-in for the wide-mode TIA

* Every element is linear, so whatever IM3 the im3_wide deck reads around this cell is its own
* numerical floor. The current filter is a series L from each input into the virtual ground, with
* C at the input: with the bench's 500 Ohm it is a biquad at 10 MHz and Q = 1 (L = 7.96 uH,
* C = 31.8 pF). The TIA is the narrow stand-in's with Cf = 8 pF, its real pole near 10 MHz.
.subckt stitia_wide vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide
* Current filter
cwp inp 0 31.8p
cwn inn 0 31.8p
lfp inp vgp 7.96u
lfn inn vgn 7.96u
* First pole, 10 kHz
g1 0 x1 vgp vgn 10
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
rfp outp vgp 2k
rfn outn vgn 2k
cfp outp vgp 8p
cfn outn vgn 8p
rinp vgp cinp 200
rinn vgn cinn 200
cinp cinp 0 33p
cinn cinn 0 33p
* Loads on the other pins
rb ibias 0 10k
rc clk 0 10k
re cmp_en 0 10k
rd5 d5 0 10k
rd4 d4 0 10k
rd3 d3 0 10k
rd2 d2 0 10k
rd1 d1 0 10k
rd0 d0 0 10k
rw wide 0 10k
rq cmp 0 10k
.ends stitia_wide
