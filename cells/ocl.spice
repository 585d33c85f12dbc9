.subckt ocl sp sn ocp ocn vbp en_b good vdd vss

* bias, all from vbp so that power-down stops every branch
xpbias nbias vbp vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ a quarter of the bias master, 25 ua
xnbias nbias nbias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 5 ua per finger
xnpbias pbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 $ 5 ua
xppbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ long pmos reference, 2.5 ua per um

* sense low-pass
xrsp sp gp vss rppd w=0.5u l=76u $ 40 kohm, light on the 336 ohm output
xrsn sn gn vss rppd w=0.5u l=76u $ matches xrsp

* tracking transconductor
xtp tp gp ttail vss sg13_lv_nmos w=40u l=5u ng=8 $ 200 um2, weak inversion, sets the residual offset
xtn tn gn ttail vss sg13_lv_nmos w=40u l=5u ng=8 $ matches xtp
xttail ttail nbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 $ 2 ua
xtlp tp tp vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ 100 um2, low vsg keeps the pair saturated at ss_cold
xtln tn tn vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ matches xtlp
xtop ocp tp vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ 1:1 into the integrator
xton ocn tn vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ matches xtop

* fast path for ocp, silent until sp - sn passes about 5 mv
* the sn device is one finger in six wider, so the dead zone is ratiometric
xfap fra gp fatail vss sg13_lv_nmos w=12u l=2u ng=12 $ 24 um2
xfan fqa gn fatail vss sg13_lv_nmos w=14u l=2u ng=14 $ 7/6 of xfap
xfatail fatail nbias vss vss sg13_lv_nmos w=2u l=2u ng=2 $ 10 ua
xfaq fqa fqa vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ copies the sn side
xfam fra fqa vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ into the rectifier node
xfar fra fra vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ carries only the excess of the sp side
xfao ocp fra vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 $ 2.5 x the excess

* fast path for ocn, mirror image
xfbn frb gn fbtail vss sg13_lv_nmos w=12u l=2u ng=12 $ matches xfap
xfbp fqb gp fbtail vss sg13_lv_nmos w=14u l=2u ng=14 $ matches xfan
xfbtail fbtail nbias vss vss sg13_lv_nmos w=2u l=2u ng=2 $ matches xfatail
xfbq fqb fqb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ matches xfaq
xfbm frb fqb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ matches xfam
xfbr frb frb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matches xfar
xfbo ocn frb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 $ matches xfao

* integrator
xcip ocp vss cap_cmim w=32u l=32u $ 1.5 pf, f_low near 0.4 mhz with the tracking pair
xcin ocn vss cap_cmim w=32u l=32u $ matches xcip

* common mode: the lower of ocp and ocn against a replica sink at a few ua
xpref vref pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 5 ua
xdref vref vref vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ two sinks, 2.5 ua each
xpctail ctail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 5 ua
xcp cpar ocp ctail vdd sg13_lv_pmos w=4u l=1u ng=2 $ parallel pair, the lower gate wins
xcn cpar ocn ctail vdd sg13_lv_pmos w=4u l=1u ng=2 $ matches xcp
xcr cref vref ctail vdd sg13_lv_pmos w=8u l=1u ng=4 $ both of xcp and xcn
xdcref cref cref vss vss sg13_lv_nmos w=25u l=20u ng=5 $ 2.5 x a pull
xpullp ocp cref vss vss sg13_lv_nmos w=10u l=20u ng=2 $ 200 um2, matched pulls set the offset with the tracking pair
xpulln ocn cref vss vss sg13_lv_nmos w=10u l=20u ng=2 $ matches xpullp

* common-mode start: pushes both up while they sit well below vref
xdcpar cpar cpar vss vss sg13_lv_nmos w=2u l=2u ng=1 $ takes the parallel pair's current
xmcpar crect cpar vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 1:1
xpcth crect pbias vdd vdd sg13_lv_pmos w=1.4u l=2u ng=1 $ 3.5 ua threshold, 70 % of the tail
xcrect crect crect vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ carries the excess
xcsp ocp crect vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ 10 x the excess
xcsn ocn crect vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ matches xcsp

* reset to equal drives while en is low or the supply is not good
xgoodp good_b good vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
xgoodn good_b good vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xrenp ocp en_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ long for low leakage, sinks the start pushes
xrenn ocn en_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xrenp
xrgdp ocp good_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xrenp
xrgdn ocn good_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xrenp
.ends ocl
