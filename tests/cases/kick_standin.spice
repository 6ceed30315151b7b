* Linear stand-in for the wide-mode TIA in the kick testbench

* The rgc's inputs follow the pins through 1 Ohm. The virtual grounds carry twice the rgc
* inputs' common-mode deviation, so the kick reads twice the pins' own, and from 20 us on each
* node carries a 3 MHz sine of set common-mode and differential amplitude (0 V here, so the
* tests set them).
.subckt stitia_wide vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide
x1 inp inn outp outn kick_core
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

.subckt kick_core inp inn outp outn
vh vh 0 0.5

* rgc inputs
rsp inp rinp 1
rsn inn rinn 1
rlp rinp vh 1meg
rln rinn vh 1meg
clp rinp 0 10p
cln rinn 0 10p

* Virtual grounds
bgp vgp 0 v = 0.5 + 2 * ((v(rinp) + v(rinn)) / 2 - 0.5) + (0 + 0) * sin(2 * pi * 3e6 * time) * u(time - 20e-6)
bgn vgn 0 v = 0.5 + 2 * ((v(rinp) + v(rinn)) / 2 - 0.5) + (0 - 0) * sin(2 * pi * 3e6 * time) * u(time - 20e-6)
rgp vgp 0 1meg
rgn vgn 0 1meg

* Outputs
bop outp 0 v = 0.5 + (0 + 0) * sin(2 * pi * 3e6 * time) * u(time - 20e-6)
bon outn 0 v = 0.5 + (0 - 0) * sin(2 * pi * 3e6 * time) * u(time - 20e-6)
.ends kick_core
