.subckt startup pre good vdd vss

* supply-good detector
xrdet1 vdd rdet1 vss rppd w=0.5u l=240u $ 123 kohm unit, tap at half the supply trips between 0.67 and 0.96 v rising
xrdet2 rdet1 hyst vss rppd w=0.5u l=240u $ divider unit
xrdet3 hyst rdet3 vss rppd w=0.5u l=240u $ divider unit
xrdet4 rdet3 rdet4 vss rppd w=0.5u l=240u $ divider unit
xrdet5 rdet4 rdet5 vss rppd w=0.5u l=240u $ divider unit
xrdet6 rdet5 rdet6 vss rppd w=0.5u l=240u $ divider unit
xrdet7 rdet6 rdet7 vss rppd w=0.5u l=240u $ divider unit
xrdet8 rdet7 rdet8 vss rppd w=0.5u l=240u $ divider unit
xrdet9 rdet8 rdet9 vss rppd w=0.5u l=240u $ divider unit
xrdet10 rdet9 tap vss rppd w=0.5u l=240u $ divider unit
xrdet11 tap rdet11 vss rppd w=0.5u l=240u $ divider unit
xrdet12 rdet11 rdet12 vss rppd w=0.5u l=240u $ divider unit
xrdet13 rdet12 rdet13 vss rppd w=0.5u l=240u $ divider unit
xrdet14 rdet13 rdet14 vss rppd w=0.5u l=240u $ divider unit
xrdet15 rdet14 rdet15 vss rppd w=0.5u l=240u $ divider unit
xrdet16 rdet15 rdet16 vss rppd w=0.5u l=240u $ divider unit
xrdet17 rdet16 rdet17 vss rppd w=0.5u l=240u $ divider unit
xrdet18 rdet17 rdet18 vss rppd w=0.5u l=240u $ divider unit
xrdet19 rdet18 rdet19 vss rppd w=0.5u l=240u $ divider unit
xrdet20 rdet19 vss vss rppd w=0.5u l=240u $ divider unit
xmsense bad tap vss vss sg13_lv_nmos w=0.5u l=20u ng=1 $ long, sinks the pull-up's 0.5 ua with its gate 0.37 to 0.47 v
xrpull1 vdd pull1 vss rppd w=0.5u l=480u $ 2 mohm pull-up in eight units, 0.6 ua once good
xrpull2 pull1 pull2 vss rppd w=0.5u l=480u $ pull-up unit
xrpull3 pull2 pull3 vss rppd w=0.5u l=480u $ pull-up unit
xrpull4 pull3 pull4 vss rppd w=0.5u l=480u $ pull-up unit
xrpull5 pull4 pull5 vss rppd w=0.5u l=480u $ pull-up unit
xrpull6 pull5 pull6 vss rppd w=0.5u l=480u $ pull-up unit
xrpull7 pull6 pull7 vss rppd w=0.5u l=480u $ pull-up unit
xrpull8 pull7 bad vss rppd w=0.5u l=480u $ pull-up unit
xmhyst hyst bad vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ shorts the top two units once good, 10 % hysteresis

xinvgp good bad vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum
xinvgn good bad vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum

* hold timer
* the capacitor goes to vdd so that a power cycle re-arms the timer by itself
xctim vdd timer cap_cmim w=58u l=58u $ 5 pf, with 0.98 mohm holds pre 6 to 8.5 us after the supply is good
xrtim1 timer rtim1 vss rppd w=0.5u l=144u $ 13 units, 0.98 mohm
xrtim2 rtim1 rtim2 vss rppd w=0.5u l=144u $ timer unit
xrtim3 rtim2 rtim3 vss rppd w=0.5u l=144u $ timer unit
xrtim4 rtim3 rtim4 vss rppd w=0.5u l=144u $ timer unit
xrtim5 rtim4 rtim5 vss rppd w=0.5u l=144u $ timer unit
xrtim6 rtim5 rtim6 vss rppd w=0.5u l=144u $ timer unit
xrtim7 rtim6 rtim7 vss rppd w=0.5u l=144u $ timer unit
xrtim8 rtim7 rtim8 vss rppd w=0.5u l=144u $ timer unit
xrtim9 rtim8 rtim9 vss rppd w=0.5u l=144u $ timer unit
xrtim10 rtim9 rtim10 vss rppd w=0.5u l=144u $ timer unit
xrtim11 rtim10 rtim11 vss rppd w=0.5u l=144u $ timer unit
xrtim12 rtim11 rtim12 vss rppd w=0.5u l=144u $ timer unit
xrtim13 rtim12 vss vss rppd w=0.5u l=144u $ timer unit
xmreset timer good vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ holds the timer at vdd while bad, long to keep its leakage off the timer
xmsnap timer expire snap vss sg13_lv_nmos w=0.5u l=1u ng=1 $ pulls the timer to vss once expired, no crossbar current in power-down
xmsnapg snap good vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ lets the reset win when the supply falls

* schmitt trigger on the timer
xstp1 stp1 timer vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ long, limits crossbar current
xstp2 expire timer stp1 vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ long, limits crossbar current
xstn2 expire timer stn1 vss sg13_lv_nmos w=0.5u l=1u ng=1 $ long, limits crossbar current
xstn1 stn1 timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ long, limits crossbar current
xstfp vss expire stp1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ feedback for hysteresis
xstfn vdd expire stn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback for hysteresis

* output
xinvop pre expire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the pre-charge switches
xinvon pre expire vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the pmos

* wire loads
cwpre pre vss 10f $ wire load
.ends startup
