.subckt postamp inp inn dp dn lp ln vtrim vcms en_buf vdd vss

* input pair
xmp1 dp inp tail vss sg13_lv_nmos w=30u l=0.2u ng=12 $ 60 um a side, a wider pair loads the tia outputs and costs bandwidth at ss_hot, 2.5 um fingers
xmp2 dp inp tail vss sg13_lv_nmos w=30u l=0.2u ng=12 $ repeated so length mismatch averages, l=0.2 halves the length sensitivity of 0.15
xmn1 dn inn tail vss sg13_lv_nmos w=30u l=0.2u ng=12 $ matches xmp1
xmn2 dn inn tail vss sg13_lv_nmos w=30u l=0.2u ng=12 $ matches xmp2

* loads and bridge capacitors
xrlp dp lp vss rppd w=6u l=7.5u $ 336 ohm, so about 1.2 ma a side at tt, 6 um wide for matching
xrln dn ln vss rppd w=6u l=7.5u $ matches xrlp
xcbp lp vdd cap_cmim w=12u l=12u $ 220 ff bridge across l1, lifts the response near 4 ghz
xcbn ln vdd cap_cmim w=12u l=12u $ matches xcbp

* tail
xrt tail foot vss rppd w=4u l=1u $ 82 ohm, about 40 % of the tail current at tt, the trim nmos carries the rest
xmf foot en_buf vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ footer, about 17 ohm on, counted in the tail resistance
xmt tail vtrim vss vss sg13_lv_nmos w=88u l=0.13u ng=22 $ trim, 4 um fingers, wide so vtrim stays near 0.6 v and the ota output keeps headroom at 1.08 v

* common-mode sense
xrsp dp vcms vss rppd w=0.5u l=39u $ 20 kohm, light on the load
xrsn dn vcms vss rppd w=0.5u l=39u $ matches xrsp

.ends postamp
