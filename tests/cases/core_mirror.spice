* the drawn core with its mirror diodes as the extraction writes it, cut down to one device a role and side
.subckt core iin iin_fb rin rin_fb dp dn lp ln vtrim vcms vbp en_buf en_b ocp ocn vdd vss
X1 dn vr xpost_tail vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X3 vss iin vt vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.15u pre_layout=0
X4 vr rin vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.15u pre_layout=0
X6 vss ocn rin vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 dp vt xpost_tail vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X9 vt vbp vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X20 vr vbp vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X25 xreplica_top en_b vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X42 vdd en_b xmain_top vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X52 iin_fb vt vss rppd l=4.8u w=1u b=0
X89 xreplica_top vr vss rppd l=13.5u w=1.5u b=0
X188 xmain_top vt vss rppd l=13.5u w=1.5u b=0
X195 ocp ocp vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X200 ln dn vss rppd l=7.5u w=6u b=0
X203 rin_fb vr vss rppd l=4.8u w=1u b=0
X290 vss ocp iin vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X317 lp dp vss rppd l=7.5u w=6u b=0
X322 vss ocn ocn vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X336 rin ocn vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X357 iin ocp vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
.ends
