* stitia: the whole analog TIA (both sides), hand-written level above the xschem leaf cells.
* The blocks (ota, cmfb_dda, bias, offset_dac, offset_comp) come from signoff: ota is the drawn
* cell, extracted, and the others are xschem leaf cells (build/xschem/).
*
* Ports: vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
*   inp, inn   virtual grounds (vgp, vgn): the mixer's current enters here
*   outp, outn the differential output, common mode set to vcm (0.5 V) by cmfb_dda
*   vcm        0.5 V reference, draws no current (gates only)
*   ibias      10 uA from the bench into the bias cell's reference diode
*   clk        comparator clock (1 MHz during calibration), into offset_comp's own inverters
*   cmp_en, d5..d0   from stitia_cal, into offset_comp's and offset_dac's own inverters
*   cmp        comparator decision, to stitia_cal
*
* stitia_open is the same circuit with the OTA outputs (oap, oan) as ports of their own, so that
* the stb bench can break the loop there (Tian's double injection) on this very netlist;
* stitia ties oap to outp and oan to outn.
*
* Sign: the OTA inverts from inp to outp (V(outp)-V(outn) = -A (V(inp)-V(inn))), so Rf from
* outp returns to inp.

* Benches include this file.

.subckt stitia_open vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
xbias  vdd vss ibias nb pb ndac pdac ncmp bias
xota   vdd vss inp inn oap oan cmc nb pb ota
xdda   vdd vss outp outn vcm cmc nb cmfb_dda
xdac   vdd vss inp inn d5 d4 d3 d2 d1 d0 ndac pdac offset_dac
xcomp  vdd vss outp outn clk cmp_en cmp ncmp offset_comp

* Feedback: Rf 2 kOhm a side, res_high_po w=1.41 l=7.5 (about 2.0 kOhm at tt: 325 Ohm/sq body
* plus its head). Cf about 32 pF: 25 cap_mim_m3_1 units of 25 x 25 um (1.265 pF each at tt),
* top plate (c0) on the virtual ground, bottom plate on the output.
xrfp outp inp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfn outn inn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcfp inp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25
xcfn inn outn sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=25

* Shunt input: Cin about 130 pF (103 units), so that Rs Cin (500 Ohm x 130 pF = 65 ns) equals
* Rf Cf (2 kOhm x 31.6 pF = 63 ns) and the noise gain stays flat at 5. Rin in series: its zero
* 1/(2 pi Rin Cin) sets the loop's phase near the crossing (loop shape in benches/stb.sp).
* Rin: res_generic_po w=2 l=2, about 50 Ohm at tt, zero 1/(2 pi Rin Cin) near 25 MHz, below the
* loop's 30-45 MHz crossing, and its pole Rin (Cin series Cf) near 125 MHz: with 24 Ohm (zero
* near 51 MHz) the margin at the fast corner was 54 deg, with 50 Ohm it is 61 deg or more at
* every corner (benches/stb.sp). Its noise (1.2 nV/rtHz) stays small beside the OTA's.
xcinp cinp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xcinn cinn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=103
xrinp inp cinp sky130_fd_pr__res_generic_po w=2 l=2
xrinn inn cinn sky130_fd_pr__res_generic_po w=2 l=2
.ends stitia_open

.subckt stitia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
x1 vdd vss ibias vcm inp inn outp outn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia_open
.ends stitia
