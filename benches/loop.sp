durmast-tia loop: each tia's shunt-feedback loop by Tian's method, broken in place at its feedback return
.include cells/core.spice
.include cells/durmast_tia.spice
.include benches/pd.spice
.include benches/la_load.spice

* the macro with each feedback return brought out to a probe
xopen y_main x_main y_replica x_replica vtrim vtrim ocp ocp ocn ocn outp outn outp outn en ibias vdd 0 durmast_tia_open

* probes: voltage from the gate side (y) to the return (x), current into y
vprobe_main y_main x_main dc 0 ac 1
iprobe_main 0 y_main dc 0 ac 0
vprobe_replica y_replica x_replica dc 0 ac 0
iprobe_replica 0 y_replica dc 0 ac 0

xpd pdsrc y_main 0 photodiode
xload outp outn vdd_la 0 la_load
vla vdd_la 0 dc {vdd}
vbias_supply bias_supply 0 dc {vdd}
ibias_source bias_supply ibias dc 100u
rbias_shunt bias_supply ibias 10meg
ren en_drive en 50
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(vtrim) i(vdd) v(y_main) v(y_replica) i(vprobe_main) i(vprobe_replica)

* dc levels from power-on
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
meas tran trim_dc avg v(vtrim) from=1.8u to=2u
meas tran idd_dc avg i(vdd) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
set vcm_dc = "$&vcm_dc"
set trim_dc = "$&trim_dc"
set idd_dc = "$&idd_dc"

* a failed operating point falls back to ngspice's transient one, which would start the supply's
* ramp from 0 V and end powered down, so the supply is held at its level for the operating point
set supply_level = "$&vsupply"
alter @vdd[pwl] = [ 0 $supply_level 1u $supply_level ]
op
let vcm_op = (v(outp) + v(outn)) / 2
let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt vsupply - 0.1)
let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
let ok_op = abs(vcm_op - $vcm_dc) lt 5e-3
if ok_window & ok_trim & ok_bias & ok_op
  echo "operating point good: output common mode $vcm_dc V, vtrim $trim_dc V"
else
  echo "operating point wrong, no figures: output common mode $vcm_dc V (op $&vcm_op), vtrim $trim_dc V, supply current $idd_dc A"
  quit
end

* the offset loop stays closed and takes over the loop gain below its own crossover of a few mhz,
* so the sweep starts at 30 mhz, well below the tia loops' crossover near 2 ghz
* main: voltage injection, then current injection
ac dec 40 30meg 100g
let probe_current = i(vprobe_main)
let probe_voltage = v(y_main)
wrdata loop_main_v.txt probe_current probe_voltage
alter @vprobe_main[acmag]=0
alter @iprobe_main[acmag]=1
ac dec 40 30meg 100g
let probe_current = i(vprobe_main)
let probe_voltage = v(y_main)
wrdata loop_main_i.txt probe_current probe_voltage

* replica
alter @iprobe_main[acmag]=0
alter @vprobe_replica[acmag]=1
ac dec 40 30meg 100g
let probe_current = i(vprobe_replica)
let probe_voltage = v(y_replica)
wrdata loop_replica_v.txt probe_current probe_voltage
alter @vprobe_replica[acmag]=0
alter @iprobe_replica[acmag]=1
ac dec 40 30meg 100g
let probe_current = i(vprobe_replica)
let probe_voltage = v(y_replica)
wrdata loop_replica_i.txt probe_current probe_voltage
.endc
.end
