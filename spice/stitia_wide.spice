* stitia_wide: the two-mode TIA (narrow, and wide with the rgc current filter)

* stitia_wide_break brings the OTA outputs (oap, oan) and the rgc's input CMFB output (ncm, and
* the gate it drives, ncm_gate) out as ports of their own, so that a testbench can break either
* loop there. stitia_wide_open ties ncm to ncm_gate, and stitia_wide ties the OTA outputs too.
.subckt stitia_wide_break vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide ncm ncm_gate
xbias  vdd vss ibias nb pb ndac pdac ncmp bias
xota   vdd vss vgp vgn oap oan cmc nb pb ota
xdda   vdd vss outp outn vcm cmc nb cmfb_dda
xdac   vdd vss vgp vgn d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcomp  vdd vss outp outn clk cmp_en cmp ncmp offset_comp
xmode  vdd vss wide inp inn vgp vgn rinp rinn cfp cfn cinp cinn orp orn en outp outn mode_sw
xrgc   vdd vss en vcm rinp rinn vgp vgn nb ncm ncm_gate rgc

* Feedback network, both modes
* Rf 2 kOhm as in stitia. Cf_w 7.6 pF (6 MIM units of 25 x 25 um) sets the real pole of the
* third-order response near 10 MHz; narrow adds 19 units (24 pF) at their virtual-ground plate.
xrfp outp vgp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfn outn vgn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfwp vgp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=6
xcfwn vgn outn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=6
xcfxp cfp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=19
xcfxn cfn outn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=19

* Shunt input, both modes
* Cin_w 32.9 pF (26 units) with Rin_w about 200 Ohm: Rin_w Cin_w equals Rin Cin of narrow, and
* Cin_w/Cf_w keeps beta at 0.2 above the band. Narrow adds 77 units (97 pF) through about
* 52 Ohm plus the switch, switched at their vss plate, for 130 pF and 50 Ohm in all.
xcinwp ciwp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=26
xcinwn ciwn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=26
xrinwp vgp ciwp sky130_fd_pr__res_generic_po w=2 l=8
xrinwn vgn ciwn sky130_fd_pr__res_generic_po w=2 l=8
xcinxp cixp cinp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=77
xcinxn cixn cinn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=77
xrinxp vgp cixp sky130_fd_pr__res_generic_po w=2 l=2
xrinxn vgn cixn sky130_fd_pr__res_generic_po w=2 l=2

* Output load, wide
* 30 pF and about 175 Ohm from each output keep the OTA's output node loaded as in narrow, where
* Cf in series with Cin sets the loop's main pole.
xrop outp orcp sky130_fd_pr__res_generic_po w=2 l=7
xron outn orcn sky130_fd_pr__res_generic_po w=2 l=7
xcop orcp orp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=24
xcon orcn orn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=24

.ends stitia_wide_break

.subckt stitia_wide_open vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide
x1 vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide ncm ncm stitia_wide_break
.ends stitia_wide_open

.subckt stitia_wide vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide
x1 vdd vss ibias vcm inp inn outp outn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp wide ncm ncm stitia_wide_break
.ends stitia_wide
