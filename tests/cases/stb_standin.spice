* Linear stand-in for the open loop

* Each OTA output (oap, oan) pulls a current set by the filtered differential and common-mode
* parts of outp and outn. Both sides of the probe point are loaded, so the double injection
* must separate two finite impedances. With the bench's load the joined node is 2.857 kOhm and
* 3 pF (a pole at 18.57 MHz). The differential loop is 2 mS times that (15.14 dB) with poles at
* 18.57, 100 and 400 MHz, and the common-mode loop is 5 mS times that (23.10 dB) with poles at
* 18.57 and 50 MHz.
.subckt stitia_open vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
vh vh 0 0.5
* Differential part, 100 and 400 MHz
ed0 dd0 0 outp outn 0.5
rd1 dd0 dd1 1k
cd1 dd1 0 1.5915p
ed2 dd2 0 dd1 0 1
rd3 dd2 dd3 1k
cd3 dd3 0 0.39789p
* Common-mode part, 50 MHz
bc0 cc0 0 v = (v(outp) + v(outn))/2 - 0.5
rc1 cc0 cc1 1k
cc1 cc1 0 3.1831p
* Output currents, negative feedback
gdp oap vh dd3 0 2m
gdn oan vh dd3 0 -2m
gcp oap vh cc1 0 5m
gcn oan vh cc1 0 5m
* Driver and sense loads
rop oap vh 20k
ron oan vh 20k
cop oap 0 1.5p
con oan 0 1.5p
rlp outp vh 5k
rln outn vh 5k
clp outp 0 0.5p
cln outn 0 0.5p
* Loads on the other pins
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
