.subckt ocl sp sn ocp ocn ibias en_b good vdd vss

* enable and reset
xenp en_l en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum
xenn en_l en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xrsp1 rst en_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand: reset while en or good is low
xrsp2 rst good vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xrsp1
xrsn1 rst en_l rsn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair
xrsn2 rsn good vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair
* reset is stretched about 16 ns past en, so the references and the zero level are up when the integrators start
* the stretch timer empties within the gap, so a gap of any length ends the same way
xwkn wake rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties xwkc in about 0.1 ns
xwkp wake pbias vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 $ 3 ua
xwkc wake vss cap_cmim w=7u l=7u $ 80 ff
xwip wake_b wake vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xwin wake_b wake vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xrbp1 rst_b wake_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ buffer; also drives the pmos halves of the integrators' reset switches
xrbn1 rst_b wake_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ buffer
xrbp2 reset rst_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives about 150 ff of switch gates within 0.1 ns
xrbn2 reset rst_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half the pmos

* bias from a copy of the ibias diode, which is always on, so the loop wakes with en and not with vbp
xcopy pbias ibias copys vss sg13_lv_nmos w=2u l=1u ng=1 $ one finger of the ibias diode, 20 ua
xcopysw copys en_l vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ opens the copy in power-down, so every branch stops
xcopyd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ diode of the copy, 5 ua per um: short pmos gates so the loop's bias wakes within a few ns
xpbias nbias pbias vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 $ 25 ua into the nmos reference
xnbias nbias nbias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 5 ua per 1u finger
xpbo pbias en_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ parks pbias at vdd in power-down, where a floating diode leaves every copy weakly on
xnbo nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks nbias at vss in power-down
xpbc pbias vdd cap_cmim w=12u l=12u $ 216 ff, holds every pmos source's vsg against supply ripple above the diode's own pole
xnbc nbias vss cap_cmim w=8u l=8u $ 100 ff
xnbwp nbw pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ 20 ua more into nbias while in reset: nbias carries about 1.3 pf of gates, which 25 ua alone charges in about 25 ns; 80 ua overshot it by 0.13 v at ss_hot
xnbws nbias rst_b nbw vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ on in reset

* zero level: a replica of the v-to-i level shift at zero correction, and the reset level of the integrator outputs
xzrf vzr vss vss vdd sg13_lv_pmos w=8u l=0.3u ng=4 $ four of xlsp2 with its gate at 0 v
xzrb vzr pbias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 $ 40 ua, four of xlbp2, so the level charges its loads within the reset stretch
xzrc vzr vss cap_cmim w=12u l=12u $ 216 ff
xzro vzr en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parks the zero level, the integrators and the v-to-i inputs at vss in power-down, so the v-to-i pairs are off
xzrw zrw pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ 20 ua more while in reset, so the level and its loads are up within the stretch; 80 ua lifted it 75 mV past its level at ss_cold, and the integrators, released there, started below zero
xzrs vzr rst_b zrw vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ on in reset

* sense ladder: fast pair, then the start detect, then the slow pair
* rhigh, a fifth of rppd's length for the ohms, so the two resistors put about 0.5 ff on each output
xrfsp sp fgp vss rhigh w=0.5u l=5u $ 15 kohm into about 60 ff of pair gate, near 180 mhz; 7.5 kohm cost 0.1 ghz of bandwidth at ss_hot, since above 1 ghz the sense loads the output with its resistance
xrfsn sn fgn vss rhigh w=0.5u l=5u $ matches xrfsp
xrdsp sp dgp vss rhigh w=0.5u l=5u $ 15 kohm into about 0.5 pf of detect gates, 7.5 ns
xrdsn sn dgn vss rhigh w=0.5u l=5u $ matches xrdsp
xrssp dgp sgp vss rppd w=0.5u l=48u $ 25 kohm more into the slow pair, near 4 mhz
xrssn dgn sgn vss rppd w=0.5u l=48u $ matches xrssp

* slow transconductor: large pair for the residual, strong-inversion loads and 1:8 copies
xsa sda sgp stail vss sg13_lv_nmos w=30u l=5u ng=6 $ 150 um2 each, weak inversion
xsb sdb sgn stail vss sg13_lv_nmos w=30u l=5u ng=6 $ matches xsa
xst stail nbias vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ 0.19 ua: high-pass corner under 1 mhz at ff_cold, where the loop's gain is highest
xsla sda sda vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ 0.15 v overdrive at 0.2 ua, pair still saturated at ss_cold
xslb sdb sdb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 $ matches xsla
xs1p vgn sda vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ 1:8 push
xs2p sq2 sdb vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ 1:8 copy for the pull
xs2n sq2 sq2 vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ 0.15 v overdrive at 0.09 ua, short enough that this pole stays near 2 mhz
xs1n vgn sq2 vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ pull
xs3p vgp sdb vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ matches xs1p
xs4p sq1 sda vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ matches xs2p
xs4n sq1 sq1 vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ matches xs2n
xs3n vgp sq1 vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ matches xs1n

* fast transconductor: a folded weak-inversion pair with no mirror in the signal path, always on while enabled
* each drain takes pmos sources of a whole tail and passes what the pair leaves through two equal pmos cascodes,
* each with a sink of a quarter tail, so each cascode's output carries half the side's signal and no standing
* current; the outputs are steered into the integrator's virtual node or into the zero level by the state: both
* in the fast state, one in the middle state (half the gm), none when slow; the currents never change with the
* state, so a change of state kicks neither integrator
* the offset is the pair's own and the sources' and sinks' mismatch over gm, near 1.5 mv; the only poles are at
* the pair's gates and the fold nodes; the common mode left is the units' mismatch, which the common-mode loop takes
xfa fda fgp ftail vss sg13_lv_nmos w=10u l=1u ng=2 $ 10 um2, about 1.3 mv of offset; weak inversion, gm near 50 us at 2.2 ua a side
xfb fdb fgn ftail vss sg13_lv_nmos w=10u l=1u ng=2 $ matches xfa
xft1 ftail nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ tail, four of the sinks' device, about 4.4 ua
xft2 ftail nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ tail
xft3 ftail nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ tail
xft4 ftail nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ tail
xfbn fbp nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ half a tail into the sources' diode
xfbn2 fbp nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ half a tail
xfbd fbp fbp vdd vdd sg13_lv_pmos w=1.8u l=2.4u ng=1 $ diode, 0.9 of a source unit: at their lower drain-source voltage the sources give about 10 % less
xfbo fbp en_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ parks the diode at vdd in power-down
xfbw fbp reset fbw vss sg13_lv_nmos w=1u l=0.13u ng=1 $ in reset, a resistor pulls the five gates (about 200 ff) down from vdd within the stretch, whatever nbias has reached
xfbe fbw en_l fbr vss sg13_lv_nmos w=1u l=0.13u ng=1 $ and only while enabled, since reset is also high in power-down
xfbr fbr vss vss rppd w=0.5u l=58u $ 30 kohm, about 15 ua at the diode's level
xfpa1 fda fbp vdd vdd sg13_lv_pmos w=2u l=2.4u ng=1 $ source unit, half a tail; 4.8 um2 at 0.2 v of overdrive, small so that the bias wakes quickly
xfpa2 fda fbp vdd vdd sg13_lv_pmos w=2u l=2.4u ng=1 $ source unit
xfpb1 fdb fbp vdd vdd sg13_lv_pmos w=2u l=2.4u ng=1 $ matches xfpa1
xfpb2 fdb fbp vdd vdd sg13_lv_pmos w=2u l=2.4u ng=1 $ matches xfpa2
xfca1 foa1 fcg fda vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode, half of side a's difference
xfca2 foa2 fcg fda vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode, the other half
xfcb1 fob1 fcg fdb vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ matches xfca1
xfcb2 fob2 fcg fdb vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ matches xfca2
xfgd fcg fcg vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ cascode bias: a vsg at 2.5 ua, about 0.2 v more than the cascode's, so the fold nodes sit near vdd - 0.2 v
xfgn fcg nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 2.5 ua
xfgw fcg reset fgw vss sg13_lv_nmos w=1u l=0.13u ng=1 $ the same pull on the cascode bias in reset
xfge fgw en_l fgr vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only while enabled
xfgr fgr vss vss rppd w=0.5u l=58u $ 30 kohm
xfka1 foa1 nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ sink, a quarter tail: the tail's device, so the standing currents cancel
xfka2 foa2 nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ sink
xfkb1 fob1 nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ matches xfka1
xfkb2 fob2 nbias vss vss sg13_lv_nmos w=0.7u l=8u ng=1 $ matches xfka2
* steering switches: transmission gates, since at 1.08 v an nmos gate at vdd barely passes a 0.6 v level
xfia1 foa1 mdone_b vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 $ into the p integrator in the fast and middle states
xfia1p foa1 mdone vgp vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ its pmos half
xfza1 foa1 mdone vzr vss sg13_lv_nmos w=2u l=0.13u ng=1 $ into the zero level when slow
xfza1p foa1 mdone_b vzr vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ its pmos half
xfia2 foa2 fdone_b vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 $ into the p integrator in the fast state
xfia2p foa2 fdone vgp vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ its pmos half
xfza2 foa2 fdone vzr vss sg13_lv_nmos w=2u l=0.13u ng=1 $ into the zero level after it
xfza2p foa2 fdone_b vzr vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ its pmos half
xfib1 fob1 mdone_b vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xfia1
xfib1p fob1 mdone vgn vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ matches xfia1p
xfzb1 fob1 mdone vzr vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xfza1
xfzb1p fob1 mdone_b vzr vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ matches xfza1p
xfib2 fob2 fdone_b vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xfia2
xfib2p fob2 fdone vgn vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ matches xfia2p
xfzb2 fob2 fdone vzr vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xfza2
xfzb2p fob2 fdone_b vzr vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ matches xfza2p

* common mode: the lower of the two v-to-i resistor voltages held at that of a matched reference resistor carrying
* 10 ua, so the idle side's follower carries about 10 ua whatever the v-to-i amplifiers' offsets: held at the
* integrator outputs instead, the idle side stood 11 to 34 mv up its resistor over the samples at ss_cold, and where
* it ran a few ua its follower's loop gain, unlike the busy side's, let 0.57 ua of supply ripple through
* the tail follows the state like the fast transconductor, so its injection mismatch is small when slow
xcrb rtr pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ 10 ua, as xlbp2
xcrr rtr vss vss rppd w=1u l=11.5u $ 3 kohm, matches xrtp: about 30 mv
xcts ct pbias vdd vdd sg13_lv_pmos w=0.15u l=11u ng=1 $ about 20 na, always: in the slow state its mirrors' mismatch must stay well under the slow pair's 60 na
xctm ctm pbias vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ 2.5 ua, fast and middle
xcsm ct mdone ctm vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
xctf ctf pbias vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ 5 ua, fast: while the lower output is driven toward zero the loop lifts both
xcsf ct fdone ctf vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
xcma cd1 rtp ct vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ parallel pair on the resistors, the lower side wins; near 0 v of gate the source sits a vsg up, well inside the supply
xcmb cd1 rtn ct vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xcma
xcmr cd2 rtr ct vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xcma: one side alone balances at the reference, both sides, with no mean, n ut ln 2 above it
xcd1 cd1 cd1 vss vss sg13_lv_nmos w=2u l=4u ng=1 $ diode, 8 um2 for matching
xcp1 vgp cd1 vss vss sg13_lv_nmos w=2u l=4u ng=1 $ pulls both virtual nodes, raising both outputs
xcp2 vgn cd1 vss vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xcp1
xcd2 cd2 cd2 vss vss sg13_lv_nmos w=2u l=4u ng=1 $ diode
xcq2 cq cd2 vss vss sg13_lv_nmos w=2u l=4u ng=1 $ fold
xcqd cq cq vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ diode, 8 um2 for matching
xcu1 vgp cq vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ pushes both virtual nodes, lowering both outputs
xcu2 vgn cq vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ matches xcu1

* integrators: miller, virtual nodes at the zero level; an error sp > sn pulls vgp and raises intp
xcip vgp czp cap_cmim w=26u l=26u $ 1 pf
xczp czp intp vss rppd w=1u l=19u $ 5 kohm, about 1/gm of the second stage: nulls the right-half-plane zero near 27 mhz that the fast state's current through the capacitor made
xcin vgn czn cap_cmim w=26u l=26u $ matches xcip
xczn czn intn vss rppd w=1u l=19u $ matches xczp
xm1p m1p vgp mtp vss sg13_lv_nmos w=16u l=1u ng=4 $ virtual node on the diode side
xm2p m2p vzr mtp vss sg13_lv_nmos w=16u l=1u ng=4 $ matches xm1p
xmtp mtp nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 20 ua, sets the chain's noise with the v-to-i amplifier
xm3p m1p m1p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load, 4 um wide so that its vsg at 10 ua matches the second stage's and the pair's drain on this side sits near the other's: at 2 um it took 0.72 v at ss_hot and left the pair in triode (77 mv), with 12 mv of offset and supply ripple into the integrator near 1 mhz
xm4p m2p m1p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load, matches xm3p
xm5p intp m2p m5p vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ second stage
xm5hp m5p en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ header, off in power-down; its gate is never parked, so it starts near its level
xm6p intp nbias vss vss sg13_lv_nmos w=6u l=2u ng=6 $ 30 ua, puts the second pole near 300 mhz
xmcp mzp m2p cap_cmim w=11.5u l=11.5u $ 200 ff miller: m2p follows vdd, so this capacitor carries supply ripple onto the output, which 400 ff made 12 mv at 100 mhz
xmzp intp mzp vss rppd w=1u l=23u $ 6 kohm, nulls the second stage's right-half-plane zero and damps the peak near 100 mhz
xm1n m1n vgn mtn vss sg13_lv_nmos w=16u l=1u ng=4 $ matches xm1p
xm2n m2n vzr mtn vss sg13_lv_nmos w=16u l=1u ng=4 $ matches xm2p
xmtn mtn nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ matches xmtp
xm3n m1n m1n vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xm3p
xm4n m2n m1n vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xm4p
xm5n intn m2n m5n vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xm5p
xm5hn m5n en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xm5hp
xm6n intn nbias vss vss sg13_lv_nmos w=6u l=2u ng=6 $ matches xm6p
xmcn mzn m2n cap_cmim w=11.5u l=11.5u $ matches xmcp
xmzn intn mzn vss rppd w=1u l=23u $ matches xmzp

* range: the integrator outputs stop near a pmos threshold above the zero level
xclp vss vzr intp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ takes the second stage's 10 ua above the range
xcln vss vzr intn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ matches xclp
xvlp vgp vgp vzr vss sg13_lv_nmos w=1u l=0.5u ng=1 $ bounds the virtual node's excursion while the output is stopped
xvln vgn vgn vzr vss sg13_lv_nmos w=1u l=0.5u ng=1 $ matches xvlp

* reset on the capacitors themselves: each shorted and held at the zero level, its amplifier then a follower of that level
xrvp vgp reset intp vss sg13_lv_nmos w=10u l=0.13u ng=2 $ empties xcip within 0.1 ns; once open it leaks only the amplifier's offset
xrop intp reset vzr vss sg13_lv_nmos w=4u l=0.13u ng=1 $ holds the output at the zero level while the amplifier wakes
xrvpp vgp rst_b intp vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ pmos half of xrvp: at ss_cold the nmos alone, 0.5 v of gate over a 0.6 v level, left 0.12 v across it in reset, and the integrator left reset 55 mV below zero, where the v-to-i is off
xropp intp rst_b vzr vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ pmos half of xrop, for the same reason
xrvn vgn reset intn vss sg13_lv_nmos w=10u l=0.13u ng=2 $ matches xrvp
xron intn reset vzr vss sg13_lv_nmos w=4u l=0.13u ng=1 $ matches xrop
xrvnp vgn rst_b intn vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ matches xrvpp
xronp intn rst_b vzr vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ matches xropp

* v-to-i input filter, near five times the fast crossing at the fast corners
xrfp intp vip vss rppd w=0.5u l=38.5u $ 20 kohm
xkfp vip vss cap_cmim w=10.3u l=10.3u $ 160 ff, 50 mhz: supply ripple that the integrators pass near 100 mhz must not reach the resistor
xrfn intn vin vss rppd w=0.5u l=38.5u $ matches xrfp
xkfn vin vss cap_cmim w=10.3u l=10.3u $ matches xkfp
xrcp vip reset vzr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ empties xkfp in the gap
xrcn vin reset vzr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xrcp

* v-to-i: an nmos follower forces vip across the resistor, its drain current is copied into the core's mirror diode
* the integrator output sits a pmos vsg above the resistor, where the miller stages and an nmos pair work
xlsp2 rtpu rtp vss vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ lifts rtp by a vsg, so vip = vzr is zero correction; 2 um, for a vsg that keeps the amplifier's inputs within its pair's range at ff_hot: at 4 um they sat near 0.47 v there with no mean, and after a reset the common-mode loop drove them down to 0.31 v, so the wake-up after power-on took 103 ns at ff_hot
xlbp2 rtpu pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ 10 ua
xva1p va1p vip vatp vss sg13_lv_nmos w=8u l=0.5u ng=2 $ non-inverting side
xva2p vaop rtpu vatp vss sg13_lv_nmos w=8u l=0.5u ng=2 $ inverting side
xvatp vatp nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 20 ua
xva3p va1p va1p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ mirror load, 1 um for gain: the v-to-i lost 15 % at ss_hot with 0.5 um; wide, so that its vsg leaves the pair saturated at 1.08 v
xva4p vaop va1p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ mirror load
xvacp vaop vss cap_cmim w=4.5u l=4.5u $ 30 ff, the dominant pole near 400 mhz
xmfp mdp vaop rtp vss sg13_lv_nmos w=16u l=0.3u ng=4 $ follower, up to 70 ua
xmrp mdp mdp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 $ diode, follows vdd; wide and short so that 55 ua leaves the follower saturated at 1.08 v
xmop ocp mdp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 $ matches xmrp, into the core's mirror diode
xrtp rtp vss vss rppd w=1u l=11.5u $ 3 kohm: 0.67 ma/v with the 1:2 mirror; 100 ua of mean takes 0.17 v, which leaves the v-to-i amplifier's inputs in range at ss_hot
xibp rtp nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 2.5 ua pedestal, keeps the mirrors and this loop alive at zero correction

xlsn2 rtnu rtn vss vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ matches xlsp2
xlbn2 rtnu pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ matches xlbp2
xva1n va1n vin vatn vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matches xva1p
xva2n vaon rtnu vatn vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matches xva2p
xvatn vatn nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ matches xvatp
xva3n va1n va1n vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ matches xva3p
xva4n vaon va1n vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ matches xva4p
xvacn vaon vss cap_cmim w=4.5u l=4.5u $ matches xvacp
xmfn mdn vaon rtn vss sg13_lv_nmos w=16u l=0.3u ng=4 $ matches xmfp
xmrn mdn mdn vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 $ matches xmrp
xmon ocn mdn vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 $ matches xmop
xrtn rtn vss vss rppd w=1u l=11.5u $ matches xrtp
xibn rtn nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ matches xibp
xpvp vaop en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ followers off in power-down
xpvn vaon en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xpvp

* start detect: each comparator trips near x = 0.8 ua x 10.5 kohm, about 8.5 mv, past the other side
xrxp dgp xgp vss rppd w=0.5u l=20u $ 10.5 kohm, x near 8.5 mv with the sink's 0.8 ua
xixp xgp nbias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ 0.625 ua
xrxn dgn xgn vss rppd w=0.5u l=20u $ matches xrxp
xixn xgn nbias vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ matches xixp
xcpa cpa xgp cptail vss sg13_lv_nmos w=20u l=2u ng=4 $ 40 um2 for about 0.7 mv of offset
xcpb cpb dgn cptail vss sg13_lv_nmos w=20u l=2u ng=4 $ matches xcpa
xcpt cptail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 10 ua, so the comparator trips within about 10 ns at a few mv past x
xcpla cpa cpb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ mirror, wide and short so that its vsg is small and cpa has room to fall at 1.08 v; 4 um2, so that cpa moves within a few ns
xcplb cpb cpb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ diode
xcpo past_p cpa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ second stage, balanced at the load's current
xcpon past_p nbias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 $ 7.5 ua, 1.5 times the balanced load, so the output idles low and trips with a small fall of cpa, which the pair's headroom at ss_hot allows
xcna cna xgn cntail vss sg13_lv_nmos w=20u l=2u ng=4 $ matches xcpa
xcnb cnb dgp cntail vss sg13_lv_nmos w=20u l=2u ng=4 $ matches xcpb
xcnt cntail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 $ matches xcpt
xcnla cna cnb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xcpla
xcnlb cnb cnb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xcplb
xcno past_n cna vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xcpo
xcnon past_n nbias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 $ matches xcpon
xcpd past_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ parks the output low in power-down, where it would float to mid-supply
xcnd past_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xcpd
xppi past_pb past_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xppn past_pb past_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xnpi past_nb past_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xnnn past_nb past_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter

* detect timers: charge while past one side, emptied while past the other, in the fast and middle states and in reset
xdpc dpc pbias vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=1 $ 1.25 ua
xdps tdp past_pb dpc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch
xdpcap tdp vss cap_cmim w=5.5u l=5.5u $ 45 ff, about 18 ns to the inverter's threshold at tt, above the 14.4 ns of a 72-bit run at the fast corners
xdpl tdp nbias vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ 0.2 ua drain, forgets partial counts within about 200 ns
xdpr1 tdp past_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xdpr2 tdp mdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear in the fast and middle states, so a detect acts from the slow state only
xdpr3 tdp reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xdnc dnc pbias vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=1 $ matches xdpc
xdns tdn past_nb dnc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matches xdps
xdncap tdn vss cap_cmim w=5.5u l=5.5u $ matches xdpcap
xdnl tdn nbias vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ matches xdpl
xdnr1 tdn past_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xdpr1
xdnr2 tdn mdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xdpr2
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
xtfcap tfast vss cap_cmim w=6.8u l=6.8u $ 70 ff, about 40 ns of fast state: at ss_hot the fast crossing is near 6 mhz
xtfr1 tfast reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xtfr2 tfast detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restart
xtfi fdone_b tfast vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xtfn fdone_b tfast vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xtmc tmc pbias vdd vdd sg13_lv_pmos w=0.4u l=0.6u ng=1 $ 1 ua
xtms tmid fdone_b tmc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ charges once the fast state is over
xtmcap tmid vss cap_cmim w=5.2u l=5.2u $ 40 ff, about 25 ns of middle state
xtmr1 tmid reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clear
xtmr2 tmid detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restart
xtmi mdone_b tmid vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, the input ramps slowly
xtmn mdone_b tmid vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long
xfdp fdone fdone_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xfdn fdone fdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
xmdp mdone mdone_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter
xmdn mdone mdone_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter
.ends ocl
