* ota: the fully differential three-stage OTA of stitia, with no Miller capacitor.
* Hand-written level above the xschem leaf cells ota_s1, ota_s2, ota_s3 (build/xschem/).
*
* Ports: vdd vss inp inn outp outn cmc nb pb
*   inp, inn    virtual grounds (s1's PMOS lvt pair, 0.5 V CM)
*   outp, outn  outputs (s3's class-A stage), CM held at vcm by cmfb_dda through cmc
*   cmc         CM control from cmfb_dda: raises s3's NMOS sink when the outputs' CM rises
*   nb, pb      the bias cell's NMOS and PMOS reference gates (10 uA per W=4 / W=8 at L=1)
*
* Sign: V(outp)-V(outn) = -A (V(inp)-V(inn)). s1's o1p is the drain of the device whose
* gate is inp; o1p -> o2p -> outp are two more inversions (s2, s3), so the main path from
* inp to outp inverts three times. The feedforward device on outp takes o1n (one inversion
* from o1n, i.e. in phase with the main path from o1p; architecture R4).
*
* Stability comes from zeros, not from a Miller capacitor (thesis "Analysis and Design of
* Highly Linear Base-Band Filters for SAW-Less FDD Receivers", Pavia, 2019, section 2.3.1,
* eq. 2.6-2.9): s1's output impedance is r_out1 in parallel with Rc + 1/(s Cc), taken from o1
* to the CM node of o1 (the form of eq. 2.6 with the loads' gates on that node, so Rc's noise
* does not reach them): a pole near 1.6 MHz, a zero 1/(2 pi Rc Cc) near 38 MHz and then a
* flat gain gm1 Rc, until C_L1 (eq. 2.9). s2 is a wide, low-gain stage (pole near 75 MHz);
* the ff transconductor adds o1's signal straight to the output; and the feedback network's
* zero (Rin with Cin, spice/stitia.spice) lifts the phase near the loop's crossing. Loop shape
* and phase budget: benches/stb.sp.
*
* Bias (architecture R2): the pb tail sets s1 (600 uA); s1's loads are diodes for CM through
* Rb1 and set o1's CM; s2 (no tail) and the ff devices mirror those loads; s2's PMOS loads
* are diodes for CM through Rb2 and set o2's CM; s3's PMOS mirrors them. Currents at tt:
* s1 2 x 300 uA, s2 2 x 100 uA, s3 2 x about 525 uA (ff 190, nb sink 195, cmc about 130).

.subckt ota vdd vss inp inn outp outn cmc nb pb
xs1 vdd vss inp inn o1p o1n pb ota_s1
xs2 vdd vss o1p o1n o2p o2n ota_s2
xs3 vdd vss o2p o2n o1p o1n outp outn cmc nb ota_s3
.ends ota
