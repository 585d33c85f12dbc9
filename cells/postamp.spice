.subckt postamp inp inn dp dn lp ln vtrim vcms en_buf vdd vss

* input pair
xmp1 dp inp tail vss sg13_lv_nmos w=35u l=0.2u ng=14 $ 70 um a side sets the tia's output pole near 3 ghz at ss_hot, 2.5 um fingers
xmp2 dp inp tail vss sg13_lv_nmos w=35u l=0.2u ng=14 $ repeated so length mismatch averages
xmn1 dn inn tail vss sg13_lv_nmos w=35u l=0.2u ng=14 $ matches xmp1
xmn2 dn inn tail vss sg13_lv_nmos w=35u l=0.2u ng=14 $ matches xmp2

* loads and bridge capacitors
xrlp dp lp vss rppd w=4u l=4u $ 277 ohm, 4 um wide for 1.8 ma at ff
xrln dn ln vss rppd w=4u l=4u $ matches xrlp
xcbp lp vdd cap_cmim w=6.8u l=6.8u $ 70 ff bridge across l1
xcbn ln vdd cap_cmim w=6.8u l=6.8u $ matches xcbp

* tail
xrt tail foot vss rppd w=4u l=1u $ 82 ohm, about a third of the tail current at tt, the trim nmos carries the rest
xmf foot en_buf vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ footer, about 17 ohm on, counted in the tail resistance
xmt tail vtrim vss vss sg13_lv_nmos w=60u l=0.13u ng=15 $ trim, puts vtrim near 0.7 v so the ota output keeps headroom at 1.08 v

* common-mode sense
xrsp dp vcms vss rppd w=0.5u l=39u $ 20 kohm, light on the load
xrsn dn vcms vss rppd w=0.5u l=39u $ matches xrsp

.ends postamp
