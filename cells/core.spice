.include tia.spice
.include pd_dummy.spice
.include postamp.spice

.subckt core iin iin_fb rin rin_fb dp dn lp ln vtrim vcms vbp en_buf en_b ocp ocn vdd vss
* each feedback return is a pin, joined to its input at the top level
xmain iin iin_fb vt vbp en_b vdd vss tia
xreplica rin rin_fb vr vbp en_b vdd vss tia
xdummy rin vss pd_dummy
xpost vt vr dp dn lp ln vtrim vcms en_buf vdd vss postamp

* offset-correction sinks, one on each tia input
xsinkm iin ocp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 130 ua at 0.56 to 0.66 v of gate, saturated down to 0.3 v of drain
xsinkr rin ocn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ matches xsinkm
xdiodem ocp ocp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ mirror diode, one sink finger, so each sink copies 2x its current
xdioder ocn ocn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xdiodem
.ends core
