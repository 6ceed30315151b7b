* linear_stitia.spice: a linear stand-in for the TIA, for the im3 deck's floor test only
* (tests/im3_floor_test.tcl). Same ports as spice/stitia.spice's stitia. The OTA is an ideal
* differential transconductance with two poles (80 dB DC, 10 kHz and 200 MHz, so about 100 MHz
* gain-bandwidth and a loop crossing near 20 MHz with beta = 0.2), with ideal Rf, Cf, Cin and Rin
* of the same values as the transistor TIA's. Everything here is linear: whatever IM3 the deck
* reads around it is the numerical floor of the deck and the measurement.
.subckt stitia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
* first pole: 1e4 gain at DC into 1 kOhm || 15.9 nF (10 kHz)
g1 0 x1 inp inn 10
r1 x1 0 1k
c1 x1 0 15.9n
* second pole: unity buffer through 1 kOhm || 0.796 pF (200 MHz)
g2 0 x2 x1 0 1m
r2 x2 0 1k
c2 x2 0 0.796p
* differential output about vcm, inverting from inp to outp, 50 Ohm output resistance
e3p op vcm x2 0 -0.5
e3n on vcm x2 0 0.5
rop op outp 50
ron on outn 50
* feedback and shunt input: Rf 2 kOhm, Cf 31.6 pF, Cin 130 pF with Rin 50 Ohm
rfp outp inp 2k
rfn outn inn 2k
cfp outp inp 31.6p
cfn outn inn 31.6p
rinp inp cinp 50
rinn inn cinn 50
cinp cinp 0 130p
cinn cinn 0 130p
* the logic and bias pins see a plain load
rb ibias 0 10k
rc cmp 0 1meg
.ends stitia
