* a flat core as the extraction writes it, cut down to one device a block
.subckt core iin iin_fb rin rin_fb dp dn lp ln vtrim vcms vbp en_buf en_b vdd vss
X0 vt iin vss vss sg13_lv_nmos w=2u l=0.15u
X1 iin_fb vt vss rppd l=4.3u w=1u b=0
X2 vr rin vss vss sg13_lv_nmos w=2u l=0.15u
X3 rin xdummy_mid cap_cmim l=9.95u w=9.95u
X4 xpost_tail vt dp vss sg13_lv_nmos w=2.5u l=0.2u
X5 vss vss vss rppd l=4.3u w=1u b=0
Cw0 dn dp 4.1e-15
.ends
