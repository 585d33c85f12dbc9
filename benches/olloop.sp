durmast-tia olloop: offset loop by Tian's method at its break, each state held, with 0, 10 and 100 uA of mean
.include cells/core.spice
.include cells/durmast_tia.spice
.include benches/pd.spice
.include benches/la_load.spice

* y is the sink side in the core, x the loop block's output
xopen iin iin rin rin vtrim vtrim y_p x_p y_n x_n outp outn outp outn en ibias vdd 0 durmast_tia_open
vprobe_p y_p x_p dc 0 ac 1
vprobe_n y_n x_n dc 0 ac 1 180
iprobe_p 0 y_p dc 0 ac 0
iprobe_n 0 y_n dc 0 ac 0 180

* state timers held from the deck
vfast xopen.xocl.tfast 0 dc 0
vmiddle xopen.xocl.tmid 0 dc 0

xpd pdsrc iin 0 photodiode
xload outp outn vdd_la 0 la_load
vla vdd_la 0 dc {vdd}
vbias_supply bias_supply 0 dc {vdd}
ibias_source bias_supply ibias dc 100u
rbias_shunt bias_supply ibias 10meg
ren en_drive en 50
vdd vdd 0 dc {vdd}
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0

* 100 fC on top of the mean, so an unstable operating point breaks into its limit cycle
ikick 0 pdsrc dc 0 pulse(0 50u 5n 0.1n 0.1n 2n 1)

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(vtrim) i(vdd) v(y_p) v(y_n) i(vprobe_p) i(vprobe_n) v(xopen.good) v(xopen.xocl.intp) v(xopen.xocl.intn) v(xopen.xocl.vzr) v(xopen.xocl.rtp) v(xopen.xocl.rtn) v(xopen.xocl.tfast) v(xopen.xocl.tmid)

set states = ( fast middle slow )
foreach code 0 1 2
  let position = $code + 1
  set state = $states[$&position]
  let fast_level = ($code ge 1) * vsupply
  let middle_level = ($code ge 2) * vsupply
  set fast_level = "$&fast_level"
  set middle_level = "$&middle_level"
  alter @vfast[dc]=$fast_level
  alter @vmiddle[dc]=$middle_level

  foreach mean 0 10 100
    let current = $mean * 1e-6
    alter @ipd[dc]=$&current
    set case = {$state}_{$mean}

    * a failed operating point becomes a transient one, so the state is checked
    op
    let vcm_op = (v(outp) + v(outn)) / 2
    let error_op = v(outp) - v(outn)
    * the integrator outputs are read from the zero level, where the correction is nothing
    let intp_op = v(xopen.xocl.intp) - v(xopen.xocl.vzr)
    let intn_op = v(xopen.xocl.intn) - v(xopen.xocl.vzr)
    * the correction is read across the v-to-i resistors: each between 5 mV, since the common-mode loop holds
    * the lower near 30 mV, and 0.4 V, beyond the loudest mean
    let rtp_op = v(xopen.xocl.rtp)
    let rtn_op = v(xopen.xocl.rtn)
    let fast_op = v(xopen.xocl.tfast)
    let middle_op = v(xopen.xocl.tmid)
    let good_op = v(xopen.good)
    let trim_op = v(vtrim)
    let supply_op = -i(vdd)
    let ok_cm = (vcm_op ge 0.7) & (vcm_op le 0.9)
    let ok_error = abs(error_op) lt 3e-3
    let ok_integrator = (rtp_op ge 5e-3) & (rtp_op le 0.4) & (rtn_op ge 5e-3) & (rtn_op le 0.4)
    let ok_timers = (abs(fast_op - $fast_level) lt 10e-3) & (abs(middle_op - $middle_level) lt 10e-3)
    let ok_enabled = (good_op gt vsupply / 2) & (trim_op gt 0.1) & (trim_op lt vsupply - 0.1) & (supply_op gt 2e-3) & (supply_op lt 20e-3)
    let ok_state = ok_cm & ok_error & ok_integrator & ok_timers & ok_enabled
    set ok_state = "$&ok_state"
    echo "$state state, $mean uA: output common mode $&vcm_op V, outp - outn $&error_op V, intp above the zero level $&intp_op V, intn $&intn_op V, rtp $&rtp_op V, rtn $&rtn_op V, tfast $&fast_op V, tmid $&middle_op V, good $&good_op V, vtrim $&trim_op V, supply $&supply_op A"
    if $ok_state
      echo "operating point good"
    else
      echo "operating point wrong, no figures"
    end

    * kicked from the operating point, the output must come back to rest
    if $ok_state
      tran 0.2n 300n 0 1n
      let vdiff = v(outp) - v(outn)
      meas tran rest_high max vdiff from=200n to=300n
      meas tran rest_low min vdiff from=200n to=300n
      let ripple = (rest_high - rest_low) * 1e3
      echo "ripple_mv_$case = $&ripple"
      let ok_rest = ripple lt 3
      set ok_state = "$&ok_rest"
      if $ok_state
        echo "output at rest, $state state, $mean uA"
      else
        echo "limit cycle, no figures, $state state, $mean uA: $&ripple mV peak to peak from 200 to 300 ns"
      end
    end

    * voltage injection, then current injection, each as half the differential
    if $ok_state
      alter @vprobe_p[acmag]=1
      alter @vprobe_n[acmag]=1
      alter @iprobe_p[acmag]=0
      alter @iprobe_n[acmag]=0
      ac dec 40 100 10g
      let probe_current = (i(vprobe_p) - i(vprobe_n)) / 2
      let probe_voltage = (v(y_p) - v(y_n)) / 2
      wrdata olloop_{$case}_v.txt probe_current probe_voltage
      alter @vprobe_p[acmag]=0
      alter @vprobe_n[acmag]=0
      alter @iprobe_p[acmag]=1
      alter @iprobe_n[acmag]=1
      ac dec 40 100 10g
      let probe_current = (i(vprobe_p) - i(vprobe_n)) / 2
      let probe_voltage = (v(y_p) - v(y_n)) / 2
      wrdata olloop_{$case}_i.txt probe_current probe_voltage
    end
    destroy all
  end
end
.endc
.end
