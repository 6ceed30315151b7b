* stitia: the whole analog TIA

* stitia_open brings the OTA outputs (oap, oan) out as ports of their own, so that the stb
* testbench can break the loop there on this netlist. stitia ties them to outp and outn.
.subckt stitia_open vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
xbias  vdd vss ibias nb pb ndac pdac ncmp bias
xota   vdd vss inp inn oap oan cmc nb pb ota
xdda   vdd vss outp outn vcm cmc nb cmfb_dda
xdac   vdd vss inp inn d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcomp  vdd vss outp outn clk cmp_en cmp ncmp offset_comp

* Feedback network
* The OTA inverts from inp to outp, so Rf and Cf from outp return to inp.
* Rf 2 kOhm: res_high_po w=1.41 l=7.5 (325 Ohm/sq body plus heads)
* Cf 31.6 pF: 25 MIM units of 25 x 25 um, top plate (c0) on the virtual ground
xrfp outp inp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfn outn inn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfp inp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcfn inn outn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25

* Shunt input
* Cin 130 pF (103 units): Rs Cin (65 ns) equals Rf Cf (63 ns), so the noise gain stays flat at 5
* Rin about 50 Ohm (res_generic_po w=2 l=2): zero with Cin near 25 MHz, below the loop's crossing
xcinp cinp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xcinn cinn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xrinp inp cinp sky130_fd_pr__res_generic_po w=2 l=2
xrinn inn cinn sky130_fd_pr__res_generic_po w=2 l=2
.ends stitia_open

.subckt stitia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
x1 vdd vss ibias vcm inp inn outp outn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia_open
.ends stitia
