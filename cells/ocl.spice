.subckt ocl sp sn ocp ocn ibias en_b good vdd vss

* enable and reset
xenp en_l en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xenn en_l en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xrsp1 rst en_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand: reset while en or good is low
xrsp2 rst good vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xrsp1
xrsn1 rst en_l rsn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair
xrsn2 rsn good vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair
* reset is stretched about 8 ns past en, so the references and the zero level are up when the integrators start
* the stretch timer empties within the gap, so a gap of any length ends the same way
xwkn wake rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties xwkc in about 0.1 ns
xwkp wake pbias vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 $ 3 ua
xwkc wake vss cap_cmim w=5u l=5u $ 40 ff
xwip wake_b wake vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xwin wake_b wake vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xrbp1 rst_b wake_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ buffer
xrbn1 rst_b wake_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ buffer
xrbp2 reset rst_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives about 150 ff of switch gates within 0.1 ns
xrbn2 reset rst_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half the pmos

* bias from a copy of the ibias diode, which is always on, so the loop wakes with en and not with vbp
xcopy pbias ibias copys vss sg13_lv_nmos w=2u l=1u ng=1 $ one finger of the ibias diode, 20 ua
xcopysw copys en_l vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ opens the copy in power-down, so every branch stops
xcopyd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ diode of the copy, 5 ua per um: short pmos gates so the loop's bias wakes within a few ns
xpbias nbias pbias vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 $ 25 ua into the nmos reference
xnbias nbias nbias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 5 ua per 1u finger

* zero level: a replica of the v-to-i level shift at zero correction, and the reset level of the integrator outputs
xzrf vzr vss vss vdd sg13_lv_pmos w=16u l=0.3u ng=4 $ four of xlsp2 with its gate at 0 v
xzrb vzr pbias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 $ 40 ua, four of xlbp2, so the level charges its loads within the reset stretch
xzrc vzr vss cap_cmim w=12u l=12u $ 216 ff

* sense ladder: fast pair, then the start detect, then the slow pair
xrfsp sp fgp vss rppd w=0.5u l=29u $ 15 kohm into about 30 ff, past 300 mhz
xrfsn sn fgn vss rppd w=0.5u l=29u $ matches xrfsp
xrdsp sp dgp vss rppd w=0.5u l=29u $ 15 kohm into about 1 pf of detect gates, 15 ns
xrdsn sn dgn vss rppd w=0.5u l=29u $ matches xrdsp
xrssp dgp sgp vss rppd w=0.5u l=96u $ 50 kohm more into the slow pair, near 2 mhz
xrssn dgn sgn vss rppd w=0.5u l=96u $ matches xrssp

* slow transconductor: large pair for the residual, strong-inversion loads and 1:8 copies
xsa sda sgp stail vss sg13_lv_nmos w=30u l=5u ng=6 $ 150 um2 each, weak inversion
xsb sdb sgn stail vss sg13_lv_nmos w=30u l=5u ng=6 $ matches xsa
xst stail nbias vss vss sg13_lv_nmos w=0.2u l=2u ng=1 $ 1 ua, high-pass corner near 0.45 mhz
xsla sda sda vdd vdd sg13_lv_pmos w=3u l=6u ng=1 $ 0.2 v overdrive at 0.5 ua, pair still saturated at ss_cold
xslb sdb sdb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 $ matches xsla
xs1p vgn sda vdd vdd sg13_lv_pmos w=0.75u l=12u ng=1 $ 1:8 push
xs2p sq2 sdb vdd vdd sg13_lv_pmos w=0.75u l=12u ng=1 $ 1:8 copy for the pull
xs2n sq2 sq2 vss vss sg13_lv_nmos w=0.5u l=12u ng=1 $ 0.15 v overdrive at 0.09 ua, short enough that this pole stays near 2 mhz
xs1n vgn sq2 vss vss sg13_lv_nmos w=0.5u l=12u ng=1 $ pull
xs3p vgp sdb vdd vdd sg13_lv_pmos w=0.75u l=12u ng=1 $ matches xs1p
xs4p sq1 sda vdd vdd sg13_lv_pmos w=0.75u l=12u ng=1 $ matches xs2p
xs4n sq1 sq1 vss vss sg13_lv_nmos w=0.5u l=12u ng=1 $ matches xs2n
xs3n vgp sq1 vss vss sg13_lv_nmos w=0.5u l=12u ng=1 $ matches xs1n

* fast transconductor: 10 ua tail in the fast state, 1.5 ua in the middle state, off when slow
* the pair runs in strong inversion, so the fast state slews at 10 mv/ns for the same gm
xfa fda fgp ftail vss sg13_lv_nmos w=1u l=2u ng=1 $ 0.26 v overdrive at 5 ua
xfb fdb fgn ftail vss sg13_lv_nmos w=1u l=2u ng=1 $ matches xfa
xftm ftm nbias vss vss sg13_lv_nmos w=0.6u l=4u ng=1 $ 1.5 ua, fast and middle
xfsm ftail mdone_b ftm vss sg13_lv_nmos w=1u l=0.13u ng=1 $ on until the middle state ends
xftf ftf nbias vss vss sg13_lv_nmos w=1.7u l=2u ng=1 $ 8.5 ua more, fast only
xfsf ftail fdone_b ftf vss sg13_lv_nmos w=2u l=0.13u ng=1 $ on in the fast state
xfla fda fda vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ load
xflb fdb fdb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ load
xf1p fo1 fda vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ push
xf2p fq2 fdb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ copy for the pull
xf2n fq2 fq2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ pull diode
xf1n fo1 fq2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ pull
xf3p fo2 fdb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xf1p
xf4p fq1 fda vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xf2p
xf4n fq1 fq1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xf2n
xf3n fo2 fq1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xf1n
xfpn fo1 mdone_b vgn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ opens in the slow state, so the idle outputs do not leak onto vgn
xfpp fo2 mdone_b vgp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xfpn

* common mode: the lower integrator output held about 12 mv above the zero level, so the idle side carries little more than its pedestal
* the outputs are read through nmos followers, which do not clip where the v-to-i stops
* the tail follows the state like the fast transconductor, so its injection mismatch is small when slow
xcfp vdd intp cmp vss sg13_lv_nmos w=2u l=0.3u ng=1 $ follower
xcfn vdd intn cmn vss sg13_lv_nmos w=2u l=0.3u ng=1 $ matches xcfp
xcfr vdd vzr cmr vss sg13_lv_nmos w=2u l=0.3u ng=1 $ matches xcfp, on the zero level
xcbp cmp nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 2.5 ua
xcbn cmn nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 2.5 ua
xcbr cmr nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 2.5 ua
xcts ct pbias vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 $ about 0.3 ua, always
xctm ctm pbias vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ 2.5 ua, fast and middle
xcsm ct mdone ctm vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
xctf ctf pbias vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ 5 ua, fast
xcsf ct fdone ctf vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
xcma cd1 cmp ct vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ parallel pair, the lower output wins
xcmb cd1 cmn ct vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xcma
xcmr cd2 cmr ct vdd sg13_lv_pmos w=2.8u l=0.5u ng=1 $ 0.7 of xcma, so one side alone balances n ut ln(1/0.7) above the zero level
xcd1 cd1 cd1 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ diode
xcp1 vgp cd1 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ pulls both virtual nodes, raising both outputs
xcp2 vgn cd1 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ matches xcp1
xcd2 cd2 cd2 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ diode
xcq2 cq cd2 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ fold
xcqd cq cq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ diode
xcu1 vgp cq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ pushes both virtual nodes, lowering both outputs
xcu2 vgn cq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ matches xcu1

* integrators: miller, virtual nodes at the zero level; an error sp > sn pulls vgp and raises intp
xcip vgp intp cap_cmim w=26u l=26u $ 1 pf
xcin vgn intn cap_cmim w=26u l=26u $ matches xcip
xm1p m1p vgp mtp vss sg13_lv_nmos w=16u l=1u ng=4 $ virtual node on the diode side
xm2p m2p vzr mtp vss sg13_lv_nmos w=16u l=1u ng=4 $ matches xm1p
xmtp mtp nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 20 ua, sets the chain's noise with the v-to-i amplifier
xm3p m1p m1p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ mirror load
xm4p m2p m1p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ mirror load
xm5p intp m2p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ second stage
xm6p intp nbias vss vss sg13_lv_nmos w=6u l=2u ng=6 $ 30 ua, puts the second pole near 300 mhz
xmcp intp m2p cap_cmim w=16.3u l=16.3u $ 400 ff miller, unity gain near 110 mhz
xm1n m1n vgn mtn vss sg13_lv_nmos w=16u l=1u ng=4 $ matches xm1p
xm2n m2n vzr mtn vss sg13_lv_nmos w=16u l=1u ng=4 $ matches xm2p
xmtn mtn nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ matches xmtp
xm3n m1n m1n vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ matches xm3p
xm4n m2n m1n vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ matches xm4p
xm5n intn m2n vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xm5p
xm6n intn nbias vss vss sg13_lv_nmos w=6u l=2u ng=6 $ matches xm6p
xmcn intn m2n cap_cmim w=16.3u l=16.3u $ matches xmcp

* range: the integrator outputs stop near a pmos threshold above the zero level
xclp vss vzr intp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ takes the second stage's 10 ua above the range
xcln vss vzr intn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ matches xclp
xvlp vgp vgp vzr vss sg13_lv_nmos w=1u l=0.5u ng=1 $ bounds the virtual node's excursion while the output is stopped
xvln vgn vgn vzr vss sg13_lv_nmos w=1u l=0.5u ng=1 $ matches xvlp

* reset on the capacitors themselves: each shorted and held at the zero level
xrop intp reset vzr vss sg13_lv_nmos w=10u l=0.13u ng=2 $ with xrvp about 0.1 ns on 1 pf
xrvp vgp reset intp vss sg13_lv_nmos w=10u l=0.13u ng=2 $ shorts xcip; leaks only the amplifier's offset once open
xron intn reset vzr vss sg13_lv_nmos w=10u l=0.13u ng=2 $ matches xrop
xrvn vgn reset intn vss sg13_lv_nmos w=10u l=0.13u ng=2 $ matches xrvp

* v-to-i input filter, near five times the fast crossing
xrfp intp vip vss rppd w=0.5u l=38.5u $ 20 kohm
xcfp vip vss cap_cmim w=7.3u l=7.3u $ 80 ff
xrfn intn vin vss rppd w=0.5u l=38.5u $ matches xrfp
xcfn vin vss cap_cmim w=7.3u l=7.3u $ matches xcfp
xrcp vip reset vzr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties xcfp in the gap
xrcn vin reset vzr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xrcp

* v-to-i: an nmos follower forces vip across the resistor, its drain current is copied into the core's mirror diode
* the integrator output sits a pmos vsg above the resistor, where the miller stages and an nmos pair work
xlsp2 rtpu rtp vss vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ lifts rtp by a vsg, so vip = vzr is zero correction
xlbp2 rtpu pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ 10 ua
xva1p va1p vip vatp vss sg13_lv_nmos w=8u l=0.5u ng=2 $ non-inverting side
xva2p vaop rtpu vatp vss sg13_lv_nmos w=8u l=0.5u ng=2 $ inverting side
xvatp vatp nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 20 ua
xva3p va1p va1p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror load
xva4p vaop va1p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror load
xvacp vaop vss cap_cmim w=4.5u l=4.5u $ 30 ff, the dominant pole near 400 mhz
xmfp mdp vaop rtp vss sg13_lv_nmos w=16u l=0.3u ng=4 $ follower, up to 70 ua
xmrp mdp mdp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ diode, follows vdd
xmop ocp mdp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ matches xmrp, into the core's mirror diode
xrvp rtp vss vss rppd w=1u l=17.3u $ 4.5 kohm: 0.44 ma/v with the 1:2 mirror
xibp rtp nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 2.5 ua pedestal, keeps the mirrors and this loop alive at zero correction

xlsn2 rtnu rtn vss vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ matches xlsp2
xlbn2 rtnu pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ matches xlbp2
xva1n va1n vin vatn vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matches xva1p
xva2n vaon rtnu vatn vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matches xva2p
xvatn vatn nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ matches xvatp
xva3n va1n va1n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matches xva3p
xva4n vaon va1n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matches xva4p
xvacn vaon vss cap_cmim w=4.5u l=4.5u $ matches xvacp
xmfn mdn vaon rtn vss sg13_lv_nmos w=16u l=0.3u ng=4 $ matches xmfp
xmrn mdn mdn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ matches xmrp
xmon ocn mdn vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ matches xmop
xrvn rtn vss vss rppd w=1u l=17.3u $ matches xrvp
xibn rtn nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ matches xibp

* start detect: each comparator trips x = 0.625 ua x 12 kohm, about 7.5 mv, past the other side
xrxp dgp xgp vss rppd w=0.5u l=23u $ 12 kohm
xixp xgp nbias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ 0.625 ua
xrxn dgn xgn vss rppd w=0.5u l=23u $ matches xrxp
xixn xgn nbias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ matches xixp
xcpa cpa xgp cptail vss sg13_lv_nmos w=40u l=2u ng=8 $ 80 um2 for about 0.5 mv of offset
xcpb cpb dgn cptail vss sg13_lv_nmos w=40u l=2u ng=8 $ matches xcpa
xcpt cptail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 $ 5 ua
xcpla cpa cpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror
xcplb cpb cpb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ diode
xcpo past_p cpa vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ second stage, balanced at the load's current
xcpon past_p nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 2.5 ua
xcna cna xgn cntail vss sg13_lv_nmos w=40u l=2u ng=8 $ matches xcpa
xcnb cnb dgp cntail vss sg13_lv_nmos w=40u l=2u ng=8 $ matches xcpb
xcnt cntail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 $ matches xcpt
xcnla cna cnb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ matches xcpla
xcnlb cnb cnb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ matches xcplb
xcno past_n cna vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ matches xcpo
xcnon past_n nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ matches xcpon
xppi past_pb past_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xppn past_pb past_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xnpi past_nb past_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xnnn past_nb past_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter

* detect timers: charge while past one side, emptied while past the other, in the fast state and in reset
xdpc dpc pbias vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=1 $ 1.25 ua
xdps tdp past_pb dpc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch
xdpcap tdp vss cap_cmim w=6.5u l=6.5u $ 63 ff, 25 ns to the inverter's threshold
xdpl tdp nbias vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ 0.2 ua drain, forgets partial counts within about 200 ns
xdpr1 tdp past_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xdpr2 tdp fdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xdpr3 tdp reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xdnc dnc pbias vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=1 $ matches xdpc
xdns tdn past_nb dnc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches xdps
xdncap tdn vss cap_cmim w=6.5u l=6.5u $ matches xdpcap
xdnl tdn nbias vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ matches xdpl
xdnr1 tdn past_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xdpr1
xdnr2 tdn fdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xdpr2
xdnr3 tdn reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xdpr3
xfpi fire_pb tdp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xfpn2 fire_pb tdp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xfni fire_nb tdn vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ matches xfpi
xfnn fire_nb tdn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ matches xfpn2
xdtp1 detect fire_pb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand: either side fires
xdtp2 detect fire_nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand
xdtn1 detect fire_pb dtn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand
xdtn2 dtn fire_nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nand

* state timers: fast from reset or a detect, then middle, then slow until reset
xtfc tfast pbias vdd vdd sg13_lv_pmos w=0.4u l=0.6u ng=1 $ 1 ua
xtfcap tfast vss cap_cmim w=6.7u l=6.7u $ 67 ff, about 40 ns of fast state
xtfr1 tfast reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xtfr2 tfast detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restart
xtfi fdone_b tfast vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xtfn fdone_b tfast vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xtmc tmc pbias vdd vdd sg13_lv_pmos w=0.4u l=0.6u ng=1 $ 1 ua
xtms tmid fdone_b tmc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ charges once the fast state is over
xtmcap tmid vss cap_cmim w=5.8u l=5.8u $ 50 ff, about 30 ns of middle state
xtmr1 tmid reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xtmr2 tmid detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restart
xtmi mdone_b tmid vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xtmn mdone_b tmid vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xfdp fdone fdone_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xfdn fdone fdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xmdp mdone mdone_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xmdn mdone mdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
.ends ocl
