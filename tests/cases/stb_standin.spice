* stb_standin.spice: a linear stand-in for stitia_open, for the stb deck's known-answer test only
* (tests/stb_test.tcl). Same ports as spice/stitia.spice's stitia_open. Each OTA output (oap,
* oan) is a transconductance that pulls current out of its node in proportion to the filtered
* differential and common-mode parts of the TIA outputs (outp, outn); both sides of the probe
* point are loaded, so the double injection has to separate two finite impedances.
*   joined node (oa* tied to out*): 20 kOhm || 5 kOhm here, || the bench's 10 kOhm = 2.857 kOhm;
*   1.5 + 0.5 pF here + the bench's 1 pF = 3 pF: a pole at 18.57 MHz.
*   differential: T_dm = gd Z H = 2 mS x 2.857 kOhm = 5.714 (15.14 dB), poles 18.57, 100 and
*   400 MHz.  common mode: T_cm = gc Z = 5 mS x 2.857 kOhm = 14.29 (23.10 dB), poles 18.57
*   and 50 MHz. The expected figures, worked out from these by hand, are in tests/stb_test.tcl.
.subckt stitia_open vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
vh vh 0 0.5
* differential control: (v(outp) - v(outn))/2 through poles at 100 MHz and 400 MHz
ed0 dd0 0 outp outn 0.5
rd1 dd0 dd1 1k
cd1 dd1 0 1.5915p
ed2 dd2 0 dd1 0 1
rd3 dd2 dd3 1k
cd3 dd3 0 0.39789p
* common-mode control: (v(outp) + v(outn))/2 - 0.5 through a pole at 50 MHz
bc0 cc0 0 v = (v(outp) + v(outn))/2 - 0.5
rc1 cc0 cc1 1k
cc1 cc1 0 3.1831p
* the two outputs: current out of each node (negative feedback for both modes)
gdp oap vh dd3 0 2m
gdn oan vh dd3 0 -2m
gcp oap vh cc1 0 5m
gcn oan vh cc1 0 5m
* driver-side and sense-side loads
rop oap vh 20k
ron oan vh 20k
cop oap 0 1.5p
con oan 0 1.5p
rlp outp vh 5k
rln outn vh 5k
clp outp 0 0.5p
cln outn 0 0.5p
* the other pins see a plain load
ribias ibias 0 10k
rvdd vdd 0 1meg
rvcm vcm 0 1meg
rinp inp 0 1meg
rinn inn 0 1meg
rclk clk 0 1meg
ren cmp_en 0 1meg
rd5 d5 0 1meg
rd4 d4 0 1meg
rd3x d3 0 1meg
rd2x d2 0 1meg
rd1x d1 0 1meg
rd0 d0 0 1meg
rcmp cmp 0 1meg
.ends stitia_open
