.subckt ocl sp sn ocp ocn ibias en_b good vdd vss

* bias from a copy of the ibias diode, which is always on, so the loop wakes with en and not with vbp
xcopy copyd ibias copys vss sg13_lv_nmos w=2u l=1u ng=1 $ one finger of the ibias diode, 20 ua
xcopysw copys en_l vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ opens the copy in power-down, so every branch stops
xcopyd copyd copyd vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 $ diode of the copy
xpbias nbias copyd vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 $ 25 ua into the nmos reference
xnbias nbias nbias vss vss sg13_lv_nmos w=5u l=2u ng=5 $ 5 ua per finger
xnpbias pbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 $ 5 ua
xppbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ long pmos reference, 2.5 ua per um

* sense low-pass, slow for the tracking pair and fast for the dead-zone pairs
xrsp sp gp vss rppd w=0.5u l=95u $ 50 kohm into the tracking gates, about 3 mhz
xrsn sn gn vss rppd w=0.5u l=95u $ matches xrsp
xrfsp sp fgp vss rppd w=0.5u l=95u $ 50 kohm into about 35 um2 of gate, the pattern ripple stays under the dead zone
xrfsn sn fgn vss rppd w=0.5u l=95u $ matches xrfsp

* tracking transconductor
xtp tp gp ttail vss sg13_lv_nmos w=40u l=5u ng=8 $ 200 um2, weak inversion, sets the residual offset
xtn tn gn ttail vss sg13_lv_nmos w=40u l=5u ng=8 $ matches xtp
xttail ttail nbias vss vss sg13_lv_nmos w=0.4u l=2u ng=1 $ 2 ua
xtlp tp tp vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ 100 um2, low vsg keeps the pair saturated at ss_cold
xtln tn tn vdd vdd sg13_lv_pmos w=10u l=10u ng=2 $ matches xtlp
xtop ocp tp vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 $ a quarter of the load, so a lagging sense cannot push far during acquisition
xton ocn tn vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 $ matches xtop

* tracking start: the load diodes wake at vdd and their own 0.5 ua would take about 1 us to pull
* 150 um2 of gate down, so each is pulled down at enable until it conducts, then the pull stays off
xensp en_l en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
xensn en_l en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xkhp kp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ arms the pull while en is low
xksp kp tp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ disarms it once the load conducts
xkpp kd kp tp vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ the pull
xkhn kn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xkhp
xksn kn tn vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ matches xksp
xkpn kd kn tn vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matches xkpp
xksw kd en_l vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ opens the pulls' path in power-down, so no current flows

* fast path for ocp, silent until sp - sn passes about 4 mv
* the sn device is one finger in eight wider, so the dead zone is ratiometric; both pair drains sit on
* diodes because at l=2u a drain moved by 0.2 v shifts the current by as much as the dead zone
* the rectifier node turns off on the 1/8 surplus of the sn side, so the tail is large and the node small
xfap fpa fgp fatail vss sg13_lv_nmos w=8u l=2u ng=8 $ 16 um2
xfan fqa fgn fatail vss sg13_lv_nmos w=9u l=2u ng=9 $ 9/8 of xfap, 7/6 is too slow at ss_hot
xfatail fatail nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ 20 ua
xfapd fpa fpa vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ sp side, wide for headroom at ss_cold
xfaq fqa fqa vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ sn side
xfam fra fqa vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ pushes the sn side into the rectifier node
xfapm fna fpa vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ copies the sp side
xfand fna fna vss vss sg13_lv_nmos w=4u l=4u ng=1 $ long, so the pull holds still as the node rises, and small so it wakes within tens of ns
xfanm fra fna vss vss sg13_lv_nmos w=4u l=4u ng=1 $ pulls the sp side from the rectifier node
xfar fra fra vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ carries only the excess of the sp side
xfath fra pbias vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ about 0.3 ua, holds the rectifier off against the mirrors' drain-voltage gain at 1.32 v
xfao ocp fra vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ pushes ocp by 2 x the excess, the 15 kohm zero keeps ss_cold from overshooting
xfac fma fra vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ copies the excess
xfmd fma fma vss vss sg13_lv_nmos w=1u l=1u ng=1 $ folds it down
xfmo ocn fma vss vss sg13_lv_nmos w=2u l=1u ng=1 $ pulls ocn by 2 x the excess, so an overshoot is undone on the larger sink

* fast path for ocn, mirror image
xfbn fpb fgn fbtail vss sg13_lv_nmos w=8u l=2u ng=8 $ matches xfap
xfbp fqb fgp fbtail vss sg13_lv_nmos w=9u l=2u ng=9 $ matches xfan
xfbtail fbtail nbias vss vss sg13_lv_nmos w=4u l=2u ng=4 $ matches xfatail
xfbpd fpb fpb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ matches xfapd
xfbq fqb fqb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ matches xfaq
xfbm frb fqb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ matches xfam
xfbpm fnb fpb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 $ matches xfapm
xfbnd fnb fnb vss vss sg13_lv_nmos w=4u l=4u ng=1 $ matches xfand
xfbnm frb fnb vss vss sg13_lv_nmos w=4u l=4u ng=1 $ matches xfanm
xfbr frb frb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matches xfar
xfbth frb pbias vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ matches xfath
xfbo ocn frb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xfao
xfbc fmb frb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ matches xfac
xfbd fmb fmb vss vss sg13_lv_nmos w=1u l=1u ng=1 $ matches xfmd
xfbmo ocp fmb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ matches xfmo

* integrator
xcip ocpc vss cap_cmim w=29u l=29u $ 1.25 pf
xcin ocnc vss cap_cmim w=29u l=29u $ matches xcip
xrzp ocp ocpc vss rppd w=1u l=39u $ 10 kohm zero near 13 mhz, takes back the fast push as the error falls; with 15 kohm a 200 ua burst failed at tt and ss_cold, limit-cycling at tt
xrzn ocn ocnc vss rppd w=1u l=39u $ matches xrzp
xcfp ocp vss cap_cmim w=5.8u l=5.8u $ 50 ff straight on the sink gate, shunts supply ripple that the zero resistor leaves on it at 1 ghz; with 10 kohm it puts a pole near 320 mhz, past the fast state's crossing
xcfn ocn vss cap_cmim w=5.8u l=5.8u $ matches xcfp

* common mode: the lower of ocp and ocn against a replica sink at a few ua
xpref vref pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 5 ua
xdref vref vref vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ two sinks, 2.5 ua each
xpctail ctail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 5 ua
xcp cpar ocp ctail vdd sg13_lv_pmos w=4u l=1u ng=2 $ parallel pair, the lower gate wins
xcn cpar ocn ctail vdd sg13_lv_pmos w=4u l=1u ng=2 $ matches xcp
xcr cref vref ctail vdd sg13_lv_pmos w=8u l=1u ng=4 $ both of xcp and xcn
xdcref cref cref vss vss sg13_lv_nmos w=20u l=4u ng=4 $ 10 x a pull in w/l, so 2.5 ua here balances the 0.25 ua pushes, small so it wakes in tens of ns
xpullp ocp cref vss vss sg13_lv_nmos w=5u l=10u ng=1 $ 50 um2, matched pulls set the offset with the tracking pair, small so the common mode settles within the wake-up
xpulln ocn cref vss vss sg13_lv_nmos w=5u l=10u ng=1 $ matches xpullp

* common-mode start: pushes both up while they sit well below vref
xdcpar cpar cpar vss vss sg13_lv_nmos w=2u l=2u ng=1 $ takes the parallel pair's current
xmcpar crect cpar vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 1:1
xpcth crect pbias vdd vdd sg13_lv_pmos w=1.4u l=2u ng=1 $ 3.5 ua threshold, 70 % of the tail
xcrect crect crect vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ carries the excess
xcsp ocp crect vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ 20 x the excess, lifts both from reset in about 15 ns without overshoot
xcsn ocn crect vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ matches xcsp

* reset to equal drives while en is low or the supply is not good
xgoodp good_b good vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
xgoodn good_b good vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
xrenp ocp en_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ long for low leakage, sinks the start pushes
xrenn ocn en_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xrenp
xrgdp ocp good_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xrenp
xrgdn ocn good_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xrenp
.ends ocl
