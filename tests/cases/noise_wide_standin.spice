* Passive stand-in for the wide-mode TIA in the noise testbench

* Each output is 10 kOhm to 0.5 V with 30.83 pF, which the testbench's 10 kOhm and 1 pF load
* make 4.975 kOhm and 31.83 pF, a pole near 1 MHz. A 1 kOhm resistor a side reaches its output
* through 1 MOhm, and a series L-C to ground at 9 MHz shorts its node there, so its path to the
* output has a deep notch. The supply draws 1 mA through a resistor that no output sees.
.subckt stitia_wide vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide
vh vh 0 0.5
rop outp vh 10k
ron outn vh 10k
cop outp 0 30.83p
con outn 0 30.83p

* Notched sources
rcp outp yp 1meg
rcn outn yn 1meg
rxp yp 0 1k
rxn yn 0 1k
lxp yp zp 1u
lxn yn zn 1u
cxp zp 0 312.7p
cxn zn 0 312.7p

* Loads on the other pins
rvdd vdd 0 1.8k
rinp inp vh 1meg
rinn inn vh 1meg
ribias ibias 0 10k
rvcm vcm 0 1meg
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
.ends stitia_wide
