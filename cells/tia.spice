.subckt tia in fb out vbp en_b vdd vss

* amplifier
xm1a out in vss vss sg13_lv_nmos w=48u l=0.15u ng=24 ; one common-centroid half of 96 um, 3.3 ma in all at tt, 2 um fingers, l above minimum for matching
xm1b out in vss vss sg13_lv_nmos w=48u l=0.15u ng=24 ; other half, its own instance so that length mismatch averages over two draws
xsrca out vbp vdd vdd sg13_lv_pmos w=64u l=0.3u ng=32 ; 16 x the bias diode, same l and finger, halves split like xm1a
xsrcb out vbp vdd vdd sg13_lv_pmos w=64u l=0.3u ng=32 ; other half, 2.9 ma together at tt
xrd out top vss rppd w=3u l=13.5u ; about 1.19 kohm, high so that a >= 6.5 at ss_hot, 3 um for current density
xhead top en_b vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 ; about 200 ohm in series with rd, l=0.3 keeps power-down leakage under 100 na at ff_hot

* feedback
xrf out fb vss rppd w=2u l=4.8u ; about 655 ohm, zt1 near 560 ohm at tt and 490 ohm at ss_bcs

* power-down
xpull out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest useful, only pulls out and in to vss when off

.ends
