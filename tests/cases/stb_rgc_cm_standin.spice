* Linear stand-in for the rgc's input CM loop

* The loop runs from ncm_gate through a gain-1 chain with poles at 1 and 5 MHz, a notch at
* 300 kHz and a resonant branch at 5 MHz, into a 1 mS transconductor that pulls ncm. The notch's
* series resistor is 1e12 and the resonant branch's gain 0, so both are out unless a test sets
* them. Both sides of the probe are loaded: joined, ncm and ncm_gate are 100 kOhm and 159.15 pF,
* a pole at 10 kHz, so T = 100 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)) with the notch and branch out.
.subckt stitia_wide_break vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide ncm ncm_gate
vh vh 0 0.5

* Main path, poles at 1 and 5 MHz
e1 m1 0 ncm_gate vh 1
r1 m1 m2 1k
c1 m2 0 159.15p
e2 m3 0 m2 0 1
r2 m3 m4 1k
c2 m4 0 31.831p

* Notch at 300 kHz, 2 kOhm characteristic impedance
e3 m5 0 m4 0 1
rn m5 m6 1k
ln m6 m7 1.061m
cn m7 m8 265.26p
rs m8 0 1e12
e4 m9 0 m6 0 1
g1 ncm vh m9 0 1m

* Resonant branch at 5 MHz, Q = 5 on 1 kOhm
gbp 0 b1 ncm_gate vh 1m
rb b1 0 1k
lb b1 0 6.3662u
cb b1 0 159.15p
g3 ncm vh b1 0 0

* Loads on both sides of the probe
ro ncm vh 200k
co ncm 0 158.15p
rg ncm_gate vh 200k
cg ncm_gate 0 1p

* Loads on the other pins
rinp inp vh 1meg
rinn inn vh 1meg
ribias ibias 0 10k
rvcm vcm 0 1meg
roap oap vh 1meg
roan oan vh 1meg
rop outp vh 1meg
ron outn vh 1meg
rclk clk 0 1meg
ren cmp_en 0 1meg
rwide wide 0 1meg
rd5 d5 0 1meg
rd4 d4 0 1meg
rd3 d3 0 1meg
rd2 d2 0 1meg
rd1 d1 0 1meg
rd0 d0 0 1meg
rcmp cmp 0 1meg
.ends stitia_wide_break
