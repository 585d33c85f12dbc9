.subckt bias ibias en vcms vtrim vbp en_b en_buf pre vdd vss

* enable buffer
xinv1p en_b en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the tia headers
xinv1n en_b en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half the pmos for a centred trip
xinv2p en_buf en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ drives the post-amplifier footer
xinv2n en_buf en_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half the pmos

* bias input
* the diode stays on in power-down because the bench current has no other path
xmdiode ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=5 $ five 20 ua fingers

* vbp
xmvbp mvbp ibias vss vss sg13_lv_nmos w=10u l=1u ng=5 $ 1:1 copy, 100 ua
xsvbp vbp en_buf mvbp vss sg13_lv_nmos w=2u l=0.13u ng=1 $ enable switch, 30 mv drop
xmpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 $ master of the tia pmos sources
xpuvbp vbp en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ parks vbp at vdd, no current
xcvbp vbp vdd cap_cmim w=32u l=32u $ 1.5 pf, keeps the tia sources quiet against vdd

* reference divider, always on
xrdiv1 vdd rdiv1 vss rppd w=0.5u l=40u $ 20.6 kohm unit, 15 over 30 sets 2/3 vdd at 1.3 ua
xrdiv2 rdiv1 rdiv2 vss rppd w=0.5u l=40u $ ratio unit
xrdiv3 rdiv2 rdiv3 vss rppd w=0.5u l=40u $ ratio unit
xrdiv4 rdiv3 rdiv4 vss rppd w=0.5u l=40u $ ratio unit
xrdiv5 rdiv4 rdiv5 vss rppd w=0.5u l=40u $ ratio unit
xrdiv6 rdiv5 rdiv6 vss rppd w=0.5u l=40u $ ratio unit
xrdiv7 rdiv6 rdiv7 vss rppd w=0.5u l=40u $ ratio unit
xrdiv8 rdiv7 rdiv8 vss rppd w=0.5u l=40u $ ratio unit
xrdiv9 rdiv8 rdiv9 vss rppd w=0.5u l=40u $ ratio unit
xrdiv10 rdiv9 rdiv10 vss rppd w=0.5u l=40u $ ratio unit
xrdiv11 rdiv10 rdiv11 vss rppd w=0.5u l=40u $ ratio unit
xrdiv12 rdiv11 rdiv12 vss rppd w=0.5u l=40u $ ratio unit
xrdiv13 rdiv12 rdiv13 vss rppd w=0.5u l=40u $ ratio unit
xrdiv14 rdiv13 rdiv14 vss rppd w=0.5u l=40u $ ratio unit
xrdiv15 rdiv14 ref vss rppd w=0.5u l=40u $ ratio unit
xrdiv16 ref rdiv15 vss rppd w=0.5u l=40u $ ratio unit
xrdiv17 rdiv15 rdiv16 vss rppd w=0.5u l=40u $ ratio unit
xrdiv18 rdiv16 rdiv17 vss rppd w=0.5u l=40u $ ratio unit
xrdiv19 rdiv17 rdiv18 vss rppd w=0.5u l=40u $ ratio unit
xrdiv20 rdiv18 rdiv19 vss rppd w=0.5u l=40u $ ratio unit
xrdiv21 rdiv19 rdiv20 vss rppd w=0.5u l=40u $ ratio unit
xrdiv22 rdiv20 rdiv21 vss rppd w=0.5u l=40u $ ratio unit
xrdiv23 rdiv21 rdiv22 vss rppd w=0.5u l=40u $ ratio unit
xrdiv24 rdiv22 rdiv23 vss rppd w=0.5u l=40u $ ratio unit
xrdiv25 rdiv23 rdiv24 vss rppd w=0.5u l=40u $ ratio unit
xrdiv26 rdiv24 rdiv25 vss rppd w=0.5u l=40u $ ratio unit
xrdiv27 rdiv25 rdiv26 vss rppd w=0.5u l=40u $ ratio unit
xrdiv28 rdiv26 rdiv27 vss rppd w=0.5u l=40u $ ratio unit
xrdiv29 rdiv27 rdiv28 vss rppd w=0.5u l=40u $ ratio unit
xrdiv30 rdiv28 rdiv29 vss rppd w=0.5u l=40u $ ratio unit
xrdiv31 rdiv29 rdiv30 vss rppd w=0.5u l=40u $ ratio unit
xrdiv32 rdiv30 rdiv31 vss rppd w=0.5u l=40u $ ratio unit
xrdiv33 rdiv31 rdiv32 vss rppd w=0.5u l=40u $ ratio unit
xrdiv34 rdiv32 rdiv33 vss rppd w=0.5u l=40u $ ratio unit
xrdiv35 rdiv33 rdiv34 vss rppd w=0.5u l=40u $ ratio unit
xrdiv36 rdiv34 rdiv35 vss rppd w=0.5u l=40u $ ratio unit
xrdiv37 rdiv35 rdiv36 vss rppd w=0.5u l=40u $ ratio unit
xrdiv38 rdiv36 rdiv37 vss rppd w=0.5u l=40u $ ratio unit
xrdiv39 rdiv37 rdiv38 vss rppd w=0.5u l=40u $ ratio unit
xrdiv40 rdiv38 rdiv39 vss rppd w=0.5u l=40u $ ratio unit
xrdiv41 rdiv39 rdiv40 vss rppd w=0.5u l=40u $ ratio unit
xrdiv42 rdiv40 rdiv41 vss rppd w=0.5u l=40u $ ratio unit
xrdiv43 rdiv41 rdiv42 vss rppd w=0.5u l=40u $ ratio unit
xrdiv44 rdiv42 rdiv43 vss rppd w=0.5u l=40u $ ratio unit
xrdiv45 rdiv43 vss vss rppd w=0.5u l=40u $ ratio unit
xcref ref vdd cap_cmim w=52u l=52u $ 4 pf, ref follows vdd above 300 khz

* pre-charge divider, same unit and ratio
xinvprep pre_b pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ light load
xinvpren pre_b pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load
xspret pret pre_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ under 1 % of the top leg
xrpret1 pret pret1 vss rppd w=0.5u l=40u $ 2.5 units up and 5 down, 8 ua at tt, charges cref in about 140 ns
xrpret2 pret1 pret2 vss rppd w=0.5u l=40u $ ratio unit
xrpret3 pret2 ref vss rppd w=0.5u l=40u $ ratio unit, two in parallel
xrpret4 pret2 ref vss rppd w=0.5u l=40u $ ratio unit
xrpreb1 ref preb1 vss rppd w=0.5u l=40u $ ratio unit, five in series
xrpreb2 preb1 preb2 vss rppd w=0.5u l=40u $ ratio unit
xrpreb3 preb2 preb3 vss rppd w=0.5u l=40u $ ratio unit
xrpreb4 preb3 preb4 vss rppd w=0.5u l=40u $ ratio unit
xrpreb5 preb4 preb5 vss rppd w=0.5u l=40u $ ratio unit
xspreb preb5 pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ under 1 % of the bottom leg

* common-mode ota, symmetrical, b = 2
xmtail otas ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 40 ua tail
xstail otat en_buf otas vss sg13_lv_nmos w=2u l=0.13u ng=1 $ enable switch
xmin1 otad1 vcms otat vss sg13_lv_nmos w=2u l=1u ng=1 $ long pair, low gm/id for slew
xmin2 otad2 ref otat vss sg13_lv_nmos w=2u l=1u ng=1 $ matched to xmin1
xmld1 otad1 otad1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 20 ua diode
xmld2 otad2 otad2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 20 ua diode
xmout vtrim otad1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ b = 2 source into vtrim
xmcross otad3 otad2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ b = 2 into the nmos mirror
xmnd otad3 otad3 vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 40 ua diode
xmnout vtrim otad3 vss vss sg13_lv_nmos w=2u l=1u ng=2 $ sinks from vtrim
xclamp vtrim en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds vtrim at vss in power-down
xccomp vtrim vss cap_cmim w=25u l=25u $ 0.9 pf, sets the loop unity gain

* wire loads
cwvcms vcms vss 10f $ wire load
cwvtrim vtrim vss 10f $ wire load
cwenb en_b vss 20f $ wire load
cwenbuf en_buf vss 20f $ wire load
cwvbp vbp vss 10f $ wire load
.ends bias
