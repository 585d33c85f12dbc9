durmast-tia olloop: offset loop by Tian's method, broken differentially between the loop block and the sink gates
.include cells/core.spice
.include cells/durmast_tia.spice
.include benches/pd.spice
.include benches/la_load.spice

* y is the sink gate in the core, x the loop block's output
xopen iin iin rin rin vtrim vtrim y_p x_p y_n x_n outp outn outp outn en ibias vdd 0 durmast_tia_open
vprobe_p y_p x_p dc 0 ac 1
vprobe_n y_n x_n dc 0 ac 1 180
iprobe_p 0 y_p dc 0 ac 0
iprobe_n 0 y_n dc 0 ac 0 180

* large-error state: ocp must supply break_current, which only a standing error beyond the fast path's dead zone gives
.param break_current=0 held_large=5u
iheld x_p 0 dc {break_current}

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
.csparam held_large={held_large}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(vtrim) i(vdd) v(y_p) v(y_n) i(vprobe_p) i(vprobe_n)

set state = small
set large = "$&held_large"
foreach held 0 $large
  alterparam break_current={$held}
  reset

  * dc levels from power-on
  tran 2n 3u
  meas tran outp_dc avg v(outp) from=2.8u to=3u
  meas tran outn_dc avg v(outn) from=2.8u to=3u
  meas tran trim_dc avg v(vtrim) from=2.8u to=3u
  meas tran idd_dc avg i(vdd) from=2.8u to=3u
  let vcm_dc = (outp_dc + outn_dc) / 2
  let error_dc = outp_dc - outn_dc
  set vcm_dc = "$&vcm_dc"
  set error_dc = "$&error_dc"
  set trim_dc = "$&trim_dc"
  set idd_dc = "$&idd_dc"

  op
  let vcm_op = (v(outp) + v(outn)) / 2
  let error_op = v(outp) - v(outn)
  let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
  let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt vsupply - 0.1)
  let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
  let ok_op = (abs(vcm_op - $vcm_dc) lt 5e-3) & (abs(error_op - $error_dc) lt 2e-3 + 0.1 * abs($error_dc))
  if ok_window & ok_trim & ok_bias & ok_op
    echo "operating point good, {$state} error: output common mode $vcm_dc V, outp - outn $error_dc V, vtrim $trim_dc V"
  else
    echo "operating point wrong, no figures, {$state} error: output common mode $vcm_dc V (op $&vcm_op), outp - outn $error_dc V (op $&error_op), vtrim $trim_dc V, supply current $idd_dc A"
    quit
  end

  set vrun = olloop_{$state}_v.txt
  set irun = olloop_{$state}_i.txt

  * voltage injection, then current injection, each as half the differential
  alter @vprobe_p[acmag]=1
  alter @vprobe_n[acmag]=1
  alter @iprobe_p[acmag]=0
  alter @iprobe_n[acmag]=0
  ac dec 40 100 10g
  let probe_current = (i(vprobe_p) - i(vprobe_n)) / 2
  let probe_voltage = (v(y_p) - v(y_n)) / 2
  wrdata $vrun probe_current probe_voltage
  alter @vprobe_p[acmag]=0
  alter @vprobe_n[acmag]=0
  alter @iprobe_p[acmag]=1
  alter @iprobe_n[acmag]=1
  ac dec 40 100 10g
  let probe_current = (i(vprobe_p) - i(vprobe_n)) / 2
  let probe_voltage = (v(y_p) - v(y_n)) / 2
  wrdata $irun probe_current probe_voltage
  set state = large
end
.endc
.end
