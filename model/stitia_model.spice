* stitia model: the OTA and cmfb_dda as polynomial devices

* The model bench (model/model.tcl) writes the device cards (s1_m1 to dda_ms), the resistor
* values, the capacitance matrices (s1_cap to dda_cap), ota_wiring, the loads and the passives
* at each corner. fet_poly and transcap come from model/stitia_model.va.

* Stage 1: lvt PMOS pair, self-biased loads, Rc-Cc to the CM node
.subckt s1_model vdd vss inp inn o1p o1n pb cs x rcp rcn
nm1 o1p inp cs s1_m1
nm2 o1n inn cs s1_m2
nmt cs pb vdd s1_mt
* loads with their degeneration
nm3 o1p x vss s1_m3
nm4 o1n x vss s1_m4
* CM node and the zero (Cc is in s1_cap)
rb1p x o1p {s1_rb1p}
rb1n x o1n {s1_rb1n}
rcp rcp o1p {s1_rcp}
rcn rcn o1n {s1_rcn}
xcap inp inn cs o1p o1n x rcp rcn s1_cap
.ends s1_model

* Stage 2: degenerated NMOS, PMOS loads biased through Rb2
.subckt s2_model vdd vss o1p o1n o2p o2n y
nm5 o2p o1p vss s2_m5
nm6 o2n o1n vss s2_m6
nm7 o2p y vdd s2_m7
nm8 o2n y vdd s2_m8
rb2p y o2p {s2_rb2p}
rb2n y o2n {s2_rb2n}
xcap o1p o1n o2p o2n y s2_cap
.ends s2_model

* Stage 3: class A with the feedforward devices from the other side's o1
.subckt s3_model vdd vss o2p o2n o1p o1n outp outn cmc nb
nm9 outp o2p vdd s3_m9
nm10 outn o2n vdd s3_m10
nm11 outp nb vss s3_m11
nm12 outn nb vss s3_m12
nm13 outp cmc vss s3_m13
nm14 outn cmc vss s3_m14
nm15 outp o1n vss s3_m15
nm16 outn o1p vss s3_m16
xcap o2p o2n o1p o1n outp outn cmc s3_cap
.ends s3_model

* CMFB: differential-difference pair into cmc, RL1 with RL2 || C2 as its load
.subckt dda_model vdd vss outp outn vcm cmc nb ta tb mid pr
nma1 vss outp ta dda_ma1
nmb1 vss outn tb dda_mb1
nmta ta pr vdd dda_mta
nmtb tb pr vdd dda_mtb
nma2 cmc vcm ta dda_ma2
nmb2 cmc vcm tb dda_mb2
nms cmc nb vss dda_ms
rl1 mid cmc {dda_rl1}
rl2 mid vss {dda_rl2}
xcap outp outn cmc ta tb mid dda_cap
.ends dda_model

.subckt ota_model vdd vss inp inn outp outn cmc nb pb
xs1 vdd vss inp inn o1p o1n pb cs x rcp rcn s1_model
xs2 vdd vss o1p o1n o2p o2n y s2_model
xs3 vdd vss o2p o2n o1p o1n outp outn cmc nb s3_model
xw vdd vss inp inn outp outn cmc nb pb o1p o1n o2p o2n cs x rcp rcn y ota_wiring
.ends ota_model

* The TIA with the same ports as stitia_open
.subckt stitia_model_open vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp
xota vdd vss inp inn oap oan cmc nb pb ota_model
xdda vdd vss outp outn vcm cmc nb ta tb mid pr dda_model

* Hold the bias references at the TIA's operating point
vnb nb 0 {bias_nb}
vpb pb 0 {bias_pb}
vpr pr 0 {bias_pr}
rib ibias vss 10k
rcmp cmp vss 1g

* DAC at the virtual grounds and the comparator's inputs at the outputs
xdac inp inn vss dac_load
xcmp outp outn vss comp_load

* Feedback and input networks at the corner
xrfp outp inp vss passive_rf
xrfn outn inn vss passive_rf
xcfp inp outp vss passive_cf
xcfn inn outn vss passive_cf
xrinp inp cinp vss passive_rin
xrinn inn cinn vss passive_rin
xcinp cinp vss vss passive_cin
xcinn cinn vss vss passive_cin
.ends stitia_model_open
