.include tia.spice
.include pd_dummy.spice
.include postamp.spice

.subckt core iin iin_fb rin rin_fb dp dn lp ln vtrim vcms vbp en_buf en_b vdd vss
* each feedback return is a pin, joined to its input at the top level
xmain iin iin_fb vt vbp en_b vdd vss tia
xreplica rin rin_fb vr vbp en_b vdd vss tia
xdummy rin vss pd_dummy
xpost vt vr dp dn lp ln vtrim vcms en_buf vdd vss postamp
.ends core
