durmast-tia psrr: 10 mV supply ripple referred to the input, and at the offset loop's V-to-I inputs, with 0, 10 and 100 uA of mean
.include benches/fixture.inc

vsupply vdd_dc 0 dc {vdd} pwl(0 0 100n {vdd})
vripple vdd vdd_dc dc 0 ac 10m
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 10u ac 0

* the operating point does not converge at 100 uA with the state timers free, so they are tied to vdd
* once the power-on transient has shown them there
rhold_fast xdut.xopen.xocl.tfast vdd 1e12
rhold_middle xdut.xopen.xocl.tmid vdd 1e12
* at ss_cold with mismatch the operating point also finds the macro's powered-down solution, with the
* supply-good output low, so that output is tied to vdd as well once the power-on has shown it high
rhold_good xdut.xopen.good vdd 1e12

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a shunt of 0.1 tohm on every node (about 10 pa each), from the power-on on: without it the power-on transient
* stopped at 128 ns (timestep too small at the post-amplifier drain dn) in one mismatch sample at tt, and the
* operating points below need it
option method=gear reltol=1e-4 rshunt=1e11
save v(outp) v(outn) v(xdut.vtrim) i(vsupply) v(xdut.xopen.good) v(xdut.xopen.xocl.intp) v(xdut.xopen.xocl.intn) v(xdut.xopen.xocl.vzr) v(xdut.xopen.xocl.tfast) v(xdut.xopen.xocl.tmid) v(xdut.xopen.xocl.rtp) v(xdut.xopen.xocl.rtn)

* dc levels from power-on with the 10 uA mean, from every node at 0 V as the supply's ramp starts: without uic
* the transient started from an operating point at the full supply, which the ramp's 0 V then collapsed, and
* ngspice stopped at 143 ns in one mismatch sample at ff_hot
tran 2n 2u uic
meas tran fast_dc avg v(xdut.xopen.xocl.tfast) from=1.8u to=2u
meas tran middle_dc avg v(xdut.xopen.xocl.tmid) from=1.8u to=2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
meas tran trim_dc avg v(xdut.vtrim) from=1.8u to=2u
meas tran idd_dc avg i(vsupply) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
let error_dc = outp_dc - outn_dc
set vcm_dc = "$&vcm_dc"
set error_dc = "$&error_dc"
set trim_dc = "$&trim_dc"
set idd_dc = "$&idd_dc"
let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt vsupply - 0.1)
let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
let ok_powered = ok_window & ok_trim & ok_bias
let ok_slow = (fast_dc gt vsupply - 0.1) & (middle_dc gt vsupply - 0.1)
set ok_powered = "$&ok_powered"
let slow_missing = ok_slow eq 0
set slow_missing = "$&slow_missing"
echo "power-on with 10 uA: output common mode $vcm_dc V, outp - outn $error_dc V, vtrim $trim_dc V, supply current $idd_dc A, tfast $&fast_dc V, tmid $&middle_dc V"
if $ok_powered
  echo "vcm_v = $vcm_dc"
else
  echo "powered-on state wrong, no figures"
  quit
end
if $slow_missing
  echo "the loop is not in its slow state after power-on, no ripple figures"
  quit
end

alter @rhold_fast[resistance]=1
alter @rhold_middle[resistance]=1
alter @rhold_good[resistance]=1
* with the shunts, source stepping reaches the operating point; gmin stepping failed on this circuit in every
* sample at ss_cold, and took 7 of the operating point's 11 s there, so it is tried only at the second attempt
* below; with shunts of 1 tohm one sample at ss_cold still failed
option gminsteps=0
set complete = 1
set in_worst = -1
set vi_worst = -1

* 10 uA first, where the operating point must match the transient
foreach mean 10 0 100
  let current = $mean * 1e-6
  alter @ipd[dc]=$&current
  alter @ipd[acmag]=0
  alter @vripple[acmag]=10m

  * a failed operating point becomes a transient one, so the loop's state is checked; a wrong point is
  * tried once more with gmin stepping as well and the solver's tolerance at ngspice's default, and the
  * check is the same
  set ok_all = 0
  set attempt = 0
  repeat 2
   if $ok_all eq 0
    if $attempt eq 1
      echo "operating point wrong at the first attempt, tried again with gmin stepping and reltol 1e-3"
      option reltol=1e-3 gminsteps=10
    end
    * a failed operating point falls back to ngspice's transient one, which would start the supply's
    * ramp from 0 V and end powered down, so the supply is held at its level for the operating point
    set supply_level = "$&vsupply"
    alter @vsupply[pwl] = [ 0 $supply_level 1u $supply_level ]
    op
    let vcm_op = (v(outp) + v(outn)) / 2
    let error_op = v(outp) - v(outn)
    * the integrator outputs are read from the zero level, where the correction is nothing
    let intp_op = v(xdut.xopen.xocl.intp) - v(xdut.xopen.xocl.vzr)
    let intn_op = v(xdut.xopen.xocl.intn) - v(xdut.xopen.xocl.vzr)
    * the correction is read across the v-to-i resistors: each between 5 mV, since the common-mode loop holds
    * the lower near 30 mV, and 0.4 V, beyond the loudest mean
    let rtp_op = v(xdut.xopen.xocl.rtp)
    let rtn_op = v(xdut.xopen.xocl.rtn)
    let good_op = v(xdut.xopen.good)
    let trim_op = v(xdut.vtrim)
    let supply_op = -i(vsupply)
    let ok_enabled = (vcm_op ge 0.7) & (vcm_op le 0.9) & (trim_op gt 0.1) & (trim_op lt vsupply - 0.1) & (supply_op gt 2e-3) & (supply_op lt 20e-3) & (good_op gt vsupply / 2)
    let ok_loop = (abs(error_op) lt 10e-3) & (rtp_op ge 5e-3) & (rtp_op le 0.4) & (rtn_op ge 5e-3) & (rtn_op le 0.4)
    let ok_all = ok_enabled & ok_loop
    if $mean eq 10
      * within 5 mV: at ss_hot the slow state settles with a time constant near 1 us, so the transient's
      * last 200 ns can stand 1 to 2 mV off the operating point, as in the ac testbench
      let ok_all = ok_all & (abs(vcm_op - $vcm_dc) lt 5e-3) & (abs(error_op - $error_dc) lt 5e-3)
    end
    set ok_all = "$&ok_all"
    set attempt = 1
   end
  end
  option reltol=1e-4
  echo "$mean uA: output common mode $&vcm_op V, outp - outn $&error_op V, intp above the zero level $&intp_op V, intn $&intn_op V, rtp $&rtp_op V, rtn $&rtn_op V, good $&good_op V, vtrim $&trim_op V, supply $&supply_op A"
  if $ok_all
    echo "operating point good"
  else
    echo "operating point wrong, no figures"
    if $mean le 10
      set complete = 0
    end
  end

  * ripple to the output and across the v-to-i resistors, whose voltage sets the correction current, then the transimpedance on the same grid
  if $ok_all
    ac dec 20 1meg 1.2g
    let ripple = mag(v(outp) - v(outn))
    let vi_ripple = mag(v(xdut.xopen.xocl.rtp))
    let vin_ripple = mag(v(xdut.xopen.xocl.rtn))
    meas ac vip_worst max vi_ripple from=1meg to=1g
    meas ac vin_worst max vin_ripple from=1meg to=1g
    let vi_mv = vip_worst * 1e3
    let higher = vin_worst gt vip_worst
    if higher
      let vi_mv = vin_worst * 1e3
    end
    set ripple_plot = "$curplot"
    alter @vripple[acmag]=0
    alter @ipd[acmag]=1
    ac dec 20 1meg 1.2g
    let zt = mag(v(outp) - v(outn))
    let referred = {$ripple_plot}.ripple / zt
    meas ac zt_100m find zt at=100meg
    meas ac worst max referred from=1meg to=1g
    meas ac at_1m find referred at=1meg
    meas ac at_1g find referred at=1g
    let in_ua = worst * 1e6
    let in_1m_ua = at_1m * 1e6
    let in_1g_ua = at_1g * 1e6
    let vi_mv = {$ripple_plot}.vi_mv
    echo "in_ua_pk_$mean = $&in_ua"
    echo "in_1mhz_ua_$mean = $&in_1m_ua"
    echo "in_1ghz_ua_$mean = $&in_1g_ua"
    echo "vi_ripple_mv_$mean = $&vi_mv"

    * the output offset, untrimmed before the loop, is now its residual at this mean
    if $mean eq 10
      let offset_mv = $error_dc * 1e3
      let offset_ua = $error_dc / zt_100m * 1e6
      echo "offset_mv = $&offset_mv"
      echo "offset_ua = $&offset_ua"
      let referred_ua = referred * 1e6
      wrdata psrr.txt referred_ua
    end

    * the rows take the worse of no mean and the 10 uA mean
    if $mean le 10
      let higher = in_ua gt $in_worst
      if higher
        set in_worst = "$&in_ua"
      end
      let higher = vi_mv gt $vi_worst
      if higher
        set vi_worst = "$&vi_mv"
      end
    end
  end
  destroy all
end

if $complete
  echo "in_ua_pk = $in_worst"
  echo "vi_ripple_mv = $vi_worst"
else
  echo "a case gave no figures, so no worst is printed"
end
.endc
.end
