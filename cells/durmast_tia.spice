.subckt durmast_tia iin outp outn en ibias vdd vss
* feedback returns joined to the tia inputs beside the core's edge, the offset loop closed at the outputs
xopen iin iin rin rin vtrim vtrim ocp ocp ocn ocn outp outn outp outn en ibias vdd vss durmast_tia_open
.ends durmast_tia

* the stability benches break the four loops at these ports
.subckt durmast_tia_open iin iin_fb rin rin_fb trim_gate vtrim ocp_gate ocp ocn_gate ocn sp sn outp outn en ibias vdd vss
xcore iin iin_fb rin rin_fb dp dn lp ln trim_gate vcms vbp en_buf en_b ocp_gate ocn_gate vdd vss core
xbias ibias en vcms vtrim vbp en_b en_buf pre vdd vss bias
xstartup pre good vdd vss startup
xocl sp sn ocp ocn ibias en_b good vdd vss ocl

* coils, off the drawn core
xl1p lp vdd vss coil l=6n $ 6 nh lifted the drawn core before the sinks to 3.3 ghz at ss_hot, 0.66 db of peaking at ff_cold
xl1n ln vdd vss coil l=6n $ matches xl1p
xl2p dp outp vss coil l=3n $ 2.5 to 3.5 nh moved the bandwidth by under 0.02 ghz
xl2n dn outn vss coil l=3n $ matches xl2p

* wire loads to the coils and bias
cwire_fb iin_fb vss 0.09f $ the join: 1.2 um of 0.3 um metal2 from the iin_fb pin to iin, 75 af/um
cwire_rfb rin_fb vss 0.09f $ matches cwire_fb, the rin_fb pin is 1.2 um from rin
cwire_vtrim vtrim vss 5f
cwire_vcms vcms vss 5f
cwire_outp outp vss 8f
cwire_outn outn vss 8f
cwire_ocp ocp vss 5f
cwire_ocn ocn vss 5f
cwire_sp sp vss 2f
cwire_sn sn vss 2f
.ends durmast_tia_open
