.subckt tia in fb out vbp en_b vdd vss

* amplifier
xm1 out in vss vss sg13_lv_nmos w=48u l=0.15u ng=24 ; vgs 0.56..0.69 v at 1.4..1.8 ma, 2 um fingers split 12 + 12 for the common-centroid pair, l above minimum for matching
xsrc out vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=24 ; 12 x the bias diode (same l and finger), about 1.2 ma without a drop on rd
xrd out top vss rppd w=3u l=13.5u ; about 1.19 kohm, high so that a >= 6.5 at ss_hot, 3 um for current density
xhead top en_b vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 ; about 200 ohm in series with rd, l=0.3 keeps power-down leakage under 100 na at ff_hot

* feedback
xrf out fb vss rppd w=2u l=4.3u ; about 590 ohm, zt1 near 450 ohm at tt and above 400 ohm at ff_hot

* power-down
xpull out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest useful, only pulls out and in to vss when off

.ends
