* Model coefficients of the tt fit with every second- and third-order term set to zero (a linear stand-in)
.model s1_m1 fet_poly vgs0=-0.617082 vds0=-0.39806 i0=-0.000293169293 gm=0.00316131516 gds=3.45454418e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s1_m2 fet_poly vgs0=-0.61708 vds0=-0.398122 i0=-0.000293165112 gm=0.00316129261 gds=3.45357054e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s1_mt fet_poly vgs0=-1.188135 vds0=-0.68395 i0=-0.000584826702 gm=0 gds=2.37872101e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s1_m3 fet_poly vgs0=0.717959 vds0=0.71799 i0=0.000293049047 gm=0.00156694266 gds=2.18657904e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s1_m4 fet_poly vgs0=0.717959 vds0=0.717928 i0=0.000293047692 gm=0.00156693966 gds=2.18668106e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.subckt s1_cap inp inn cs o1p o1n x rcp rcn
n1 inp inp transcap_c c0=7.21702e-12
n2 inp cs transcap_c c0=-7.19184e-12
n3 inp o1p transcap_c c0=-2.51774e-14
n4 inn inn transcap_c c0=7.21697e-12
n5 inn cs transcap_c c0=-7.1918e-12
n6 inn o1n transcap_c c0=-2.51744e-14
n7 cs inp transcap_c c0=-5.25841e-12
n8 cs inn transcap_c c0=-5.25839e-12
n9 cs cs transcap_c c0=1.13173e-11
n10 cs o1p transcap_c c0=-2.79998e-13
n11 cs o1n transcap_c c0=-2.79989e-13
n12 o1p inp transcap_c c0=-1.95861e-12
n13 o1p cs transcap_c c0=1.65343e-12
n14 o1p o1p transcap_c c0=3.58829e-13
n15 o1p x transcap_c c0=-6.64847e-14
n16 o1n inn transcap_c c0=-1.95858e-12
n17 o1n cs transcap_c c0=1.65342e-12
n18 o1n o1n transcap_c c0=3.58819e-13
n19 o1n x transcap_c c0=-6.64851e-14
n20 x o1p transcap_c c0=-2.68213e-14
n21 x o1n transcap_c c0=-2.68215e-14
n22 x x transcap_c c0=1.54918e-11
n23 x rcp transcap_c c0=-7.59027e-12
n24 x rcn transcap_c c0=-7.59027e-12
n25 rcp x transcap_c c0=-7.59027e-12
n26 rcp rcp transcap_c c0=7.59051e-12
n27 rcn x transcap_c c0=-7.59027e-12
n28 rcn rcn transcap_c c0=7.59051e-12
.ends s1_cap
.model s2_m5 fet_poly vgs0=0.71799 vds0=1.09451 i0=0.000100174358 gm=0.000526985437 gds=6.06505429e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s2_m6 fet_poly vgs0=0.717928 vds0=1.09471 i0=0.000100142899 gm=0.000526945106 gds=6.06403951e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s2_m7 fet_poly vgs0=-0.70539 vds0=-0.70549 i0=-9.9350728e-05 gm=0.00064051155 gds=3.0414401e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s2_m8 fet_poly vgs0=-0.70539 vds0=-0.70529 i0=-9.93446449e-05 gm=0.000640483487 gds=3.04170071e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.subckt s2_cap o1p o1n o2p o2n y
n1 o1p o1p transcap_c c0=4.9979e-14
n2 o1p o2p transcap_c c0=-8.56081e-15
n3 o1n o1n transcap_c c0=4.99817e-14
n4 o1n o2n transcap_c c0=-8.5606e-15
n5 o2p o1p transcap_c c0=-1.85648e-14
n6 o2p o2p transcap_c c0=2.10078e-14
n7 o2p y transcap_c c0=-1.69124e-14
n8 o2n o1n transcap_c c0=-1.85672e-14
n9 o2n o2n transcap_c c0=2.10076e-14
n10 o2n y transcap_c c0=-1.69124e-14
n11 y o2p transcap_c c0=-4.43958e-16
n12 y o2n transcap_c c0=-4.43974e-16
n13 y y transcap_c c0=1.04238e-13
.ends s2_cap
.model s3_m9 fet_poly vgs0=-0.70549 vds0=-1.304504 i0=-0.000525104021 gm=0.00321154249 gds=0.000126921491 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m10 fet_poly vgs0=-0.70529 vds0=-1.305316 i0=-0.000524564916 gm=0.00320968107 gds=0.000126815109 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m11 fet_poly vgs0=0.71746 vds0=0.495496 i0=0.000193228574 gm=0 gds=2.20671606e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m12 fet_poly vgs0=0.71746 vds0=0.494684 i0=0.000193210644 gm=0 gds=2.20963562e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m13 fet_poly vgs0=0.639677 vds0=0.495496 i0=0.000146006183 gm=0.00270346772 gds=0.00010860723 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m14 fet_poly vgs0=0.639677 vds0=0.494684 i0=0.000145918001 gm=0.00270217011 gds=0.000108589779 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m15 fet_poly vgs0=0.717928 vds0=0.495496 i0=0.000191702305 gm=0.00103477229 gds=1.8880074e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model s3_m16 fet_poly vgs0=0.71799 vds0=0.494684 i0=0.00019175112 gm=0.00103480417 gds=1.89121057e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.subckt s3_cap o2p o2n o1p o1n outp outn cmc
n1 o2p o2p transcap_c c0=2.3328e-13
n2 o2p outp transcap_c c0=-1.93247e-15
n3 o2n o2n transcap_c c0=2.33218e-13
n4 o2n outn transcap_c c0=-1.93229e-15
n5 o1p o1p transcap_c c0=1.03002e-13
n6 o1p outn transcap_c c0=-1.89658e-14
n7 o1n o1n transcap_c c0=1.02998e-13
n8 o1n outp transcap_c c0=-1.89568e-14
n9 outp o2p transcap_c c0=-7.53834e-14
n10 outp o1n transcap_c c0=-4.47867e-14
n11 outp outp transcap_c c0=1.38171e-13
n12 outp cmc transcap_c c0=-1.65966e-14
n13 outn o2n transcap_c c0=-7.53541e-14
n14 outn o1p transcap_c c0=-4.47942e-14
n15 outn outn transcap_c c0=1.38209e-13
n16 outn cmc transcap_c c0=-1.65969e-14
n17 cmc outp transcap_c c0=-7.96548e-15
n18 cmc outn transcap_c c0=-7.96594e-15
n19 cmc cmc transcap_c c0=8.47871e-14
.ends s3_cap
.model dda_ma1 fet_poly vgs0=-0.518904 vds0=-1.0144 i0=-2.30043297e-05 gm=0.000250854107 gds=9.7935721e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model dda_mb1 fet_poly vgs0=-0.519276 vds0=-1.01396 i0=-2.30935249e-05 gm=0.000251553113 gds=9.82284125e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model dda_mta fet_poly vgs0=-1.18687 vds0=-0.7856 i0=-3.86606288e-05 gm=0 gds=1.38336346e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model dda_mtb fet_poly vgs0=-1.18687 vds0=-0.78604 i0=-3.86612373e-05 gm=0 gds=1.38268873e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model dda_ma2 fet_poly vgs0=-0.5144 vds0=-0.374723 i0=-1.56630099e-05 gm=0.000189642803 gds=1.08597007e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model dda_mb2 fet_poly vgs0=-0.51396 vds0=-0.374283 i0=-1.55749678e-05 gm=0.000188834595 gds=1.08364487e-05 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.model dda_ms fet_poly vgs0=0.71746 vds0=0.639677 i0=2.085829e-05 gm=0 gds=1.65909114e-06 gm2=0 gmd=0 gds2=0 gm3=0 gm2d=0 gmd2=0 gds3=0
.subckt dda_cap outp outn cmc ta tb mid
n1 outp outp transcap_c c0=3.39342e-14
n2 outp ta transcap_c c0=-3.35288e-14
n3 outn outn transcap_c c0=3.39719e-14
n4 outn tb transcap_c c0=-3.35665e-14
n5 cmc cmc transcap_c c0=3.88002e-14
n6 cmc ta transcap_c c0=1.70693e-15
n7 cmc tb transcap_c c0=1.68368e-15
n8 ta outp transcap_c c0=-2.57833e-14
n9 ta cmc transcap_c c0=-5.83997e-15
n10 ta ta transcap_c c0=7.73566e-14
n11 tb outn transcap_c c0=-2.58021e-14
n12 tb cmc transcap_c c0=-5.84113e-15
n13 tb tb transcap_c c0=7.73534e-14
n14 mid mid transcap_c c0=5.04115e-12
.ends dda_cap
.param s1_rb1p = 199951.773
.param s1_rb1n = 199951.773
.param s1_rcp = 554.260727
.param s1_rcn = 554.260727
.param s2_rb2p = 7927.91037
.param s2_rb2n = 7927.91037
.param dda_rl1 = 15887.4487
.param dda_rl2 = 45735.7175
.subckt dac_load inp inn vss
i1 inp vss dc 4.12215873e-08
g2 inp vss inp vss 5.8165937e-07
i3 inn vss dc -3.67459654e-07
g4 inn vss inn vss 5.83565053e-07
n1 inp inp transcap_c c0=8.77385e-14
n2 inn inn transcap_c c0=7.88445e-14
.ends dac_load
.subckt comp_load outp outn vss
i1 outp vss dc 2.02350884e-12
g2 outp vss outp vss -2.0152412e-12
g3 outp vss outn vss -2.07195883e-12
i4 outn vss dc 2.02406868e-12
g5 outn vss outp vss -2.01605497e-12
g6 outn vss outn vss -2.07227545e-12
n1 outp outp transcap_c c0=4.76526e-13
n2 outp outn transcap_c c0=-2.62703e-16
n3 outn outp transcap_c c0=-2.62733e-16
n4 outn outn transcap_c c0=4.76446e-13
.ends comp_load
.subckt passive_rf a b vss
r1 a b 2005.19418
ca a vss 7.15406e-16
cb b vss 7.15406e-16
.ends passive_rf
.subckt passive_cf a b vss
c1 a b 3.1626125e-11
.ends passive_cf
.subckt passive_rin a b vss
r1 a b 49.5884774
.ends passive_rin
.subckt passive_cin a b vss
c1 a b 1.30299635e-10
.ends passive_cin
.subckt ota_wiring vdd vss inp inn outp outn cmc nb pb o1p o1n o2p o2n cs x rcp rcn y
c1 cmc nb 3.8923e-16
c2 cmc o1n 1.823e-17
c3 cmc o1p 2.292e-17
c4 cmc outn 6.861e-16
c5 cmc outp 7.0609e-16
c6 cmc vss 5.8042e-15
c7 inn inp 1.43149e-14
c8 inn o1n 7.65177e-14
c9 inn o1p 8.46606e-15
c10 inn pb 1.69284e-15
c11 inn vdd 6.3188e-16
c12 inn vss 1.18324e-14
c13 inn cs 1.1892e-13
c14 inp o1n 8.45562e-15
c15 inp o1p 7.651e-14
c16 inp pb 1.72081e-15
c17 inp vdd 9.327e-16
c18 inp vss 1.06954e-14
c19 inp cs 1.1866e-13
c20 nb o1n 6.12e-17
c21 nb o1p 6.12e-17
c22 nb outn 6.58306e-15
c23 nb outp 6.49343e-15
c24 nb vss 3.2581e-14
c25 o1n o1p 5.91413e-15
c26 o1n o2n 1.75198e-15
c27 o1n o2p 9.03e-17
c28 o1n outn 1.6051e-16
c29 o1n outp 3.03903e-15
c30 o1n pb 1.88e-18
c31 o1n vdd 4.6011e-16
c32 o1n vss 2.76984e-14
c33 o1n cs 6.15066e-14
c34 o1n rcn 4.0396e-16
c35 o1n rcp 3.216e-17
c36 o1n x 5.62068e-15
c37 o1n y 7.504e-17
c38 o1p o2n 6.648e-17
c39 o1p o2p 1.75198e-15
c40 o1p outn 3.06752e-15
c41 o1p outp 1.8304e-16
c42 o1p vdd 4.8287e-16
c43 o1p vss 2.75467e-14
c44 o1p cs 6.1268e-14
c45 o1p rcn 5.609e-17
c46 o1p rcp 3.799e-16
c47 o1p x 5.62068e-15
c48 o1p y 7.504e-17
c49 o2n o2p 2.031e-17
c50 o2n outn 3.93762e-15
c51 o2n vdd 8.83262e-15
c52 o2n vss 3.48484e-15
c53 o2n y 1.09171e-15
c54 o2p outp 3.93762e-15
c55 o2p vdd 8.83262e-15
c56 o2p vss 3.48201e-15
c57 o2p y 1.09171e-15
c58 outn outp 1.26e-17
c59 outn vdd 1.09094e-14
c60 outn vss 1.54624e-14
c61 outp vdd 1.09094e-14
c62 outp vss 1.55415e-14
c63 pb vdd 5.68181e-14
c64 pb vss 7.89405e-15
c65 pb cs 3.20348e-14
c66 vdd vss 1.7027e-13
c67 vdd cs 4.15694e-14
c68 vdd y 2.92796e-15
c69 vss cs 5.1866e-13
c70 vss rcn 1.34188e-14
c71 vss rcp 8.63543e-15
c72 vss x 1.2928e-13
c73 vss y 2.71125e-15
c74 rcn rcp 1.87043e-14
c75 rcn x 3.6973e-13
c76 rcp x 3.6723e-13
.ends ota_wiring
.param bias_nb = 0.71746
.param bias_pb = 0.611865
.param bias_pr = 0.61313
