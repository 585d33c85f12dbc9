durmast-tia cmloop: output common-mode loop by Tian's method, broken in place at vtrim
.include cells/core.spice
.include cells/durmast_tia.spice
.include benches/pd.spice
.include benches/la_load.spice

* the macro with vtrim split: y is the trim gate in the core, x the amplifier output
xopen iin iin rin rin y x ocp ocp ocn ocn outp outn outp outn en ibias vdd 0 durmast_tia_open
vprobe y x dc 0 ac 1
iprobe 0 y dc 0 ac 0

xpd pdsrc iin 0 photodiode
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
save v(outp) v(outn) v(x) v(y) i(vprobe) i(vdd)

* dc levels from power-on
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
meas tran trim_dc avg v(y) from=1.8u to=2u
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

* voltage injection, then current injection
ac dec 40 10k 10g
let probe_current = i(vprobe)
let probe_voltage = v(y)
wrdata cmloop_v.txt probe_current probe_voltage
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10k 10g
let probe_current = i(vprobe)
let probe_voltage = v(y)
wrdata cmloop_i.txt probe_current probe_voltage
.endc
.end
