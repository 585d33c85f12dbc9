durmast-tia noise: output noise 10 MHz to 4 GHz over the 100 MHz transimpedance, with 0, 10 and 100 uA of mean
.include benches/fixture.inc

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0 ac 1

* the operating point does not converge at 100 uA with the state timers free, so they are tied to vdd
* once the power-on transient has shown them there
rhold_fast xdut.xopen.xocl.tfast vdd 1e12
rhold_middle xdut.xopen.xocl.tmid vdd 1e12

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

set complete = 1
set in_worst = -1

foreach mean 0 10 100
  let current = $mean * 1e-6
  alter @ipd[dc]=$&current
  save v(outp) v(outn) v(xdut.vtrim) i(vdd) v(xdut.xopen.good) v(xdut.xopen.xocl.intp) v(xdut.xopen.xocl.intn) v(xdut.xopen.xocl.vzr) v(xdut.xopen.xocl.rtp) v(xdut.xopen.xocl.rtn) v(xdut.xopen.xocl.tfast) v(xdut.xopen.xocl.tmid)

  * dc levels from power-on with the mean
  alter @rhold_fast[resistance]=1e12
  alter @rhold_middle[resistance]=1e12
  * the power-on ramp, which the previous mean's operating point replaced with a steady supply
  if $?supply_level
    alter @vdd[pwl] = [ 0 0 100n $supply_level ]
  end
  * from every node at 0 V as the supply's ramp starts: without uic the transient started from an operating
  * point at the full supply, which the ramp's 0 V then collapsed, and ngspice stopped at 143 ns in one
  * mismatch sample at ff_hot of the psrr testbench
  tran 2n 2u uic
  meas tran fast_dc avg v(xdut.xopen.xocl.tfast) from=1.8u to=2u
  meas tran middle_dc avg v(xdut.xopen.xocl.tmid) from=1.8u to=2u
  meas tran outp_dc avg v(outp) from=1.8u to=2u
  meas tran outn_dc avg v(outn) from=1.8u to=2u
  meas tran trim_dc avg v(xdut.vtrim) from=1.8u to=2u
  meas tran idd_dc avg i(vdd) from=1.8u to=2u
  let vcm_dc = (outp_dc + outn_dc) / 2
  let error_dc = outp_dc - outn_dc
  set vcm_dc = "$&vcm_dc"
  set error_dc = "$&error_dc"
  set trim_dc = "$&trim_dc"
  set idd_dc = "$&idd_dc"
  set fast_dc = "$&fast_dc"
  set middle_dc = "$&middle_dc"

  alter @rhold_fast[resistance]=1
  alter @rhold_middle[resistance]=1
  * a shunt of 1 tohm on every node (about 1 pa each) lets source stepping reach the operating point where
  * gmin stepping fails, as in some mismatch samples at ss_cold
  option rshunt=1e12
  * a failed operating point falls back to ngspice's transient one, which would start the supply's
  * ramp from 0 V and end powered down, so the supply is held at its level for the operating point
  set supply_level = "$&vsupply"
  alter @vdd[pwl] = [ 0 $supply_level 1u $supply_level ]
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
  let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
  let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt vsupply - 0.1)
  let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
  let ok_op = (abs(vcm_op - $vcm_dc) lt 5e-3) & (abs(error_op - $error_dc) lt 1e-3)
  let ok_loop = (rtp_op ge 5e-3) & (rtp_op le 0.4) & (rtn_op ge 5e-3) & (rtn_op le 0.4) & ($fast_dc gt vsupply - 0.1) & ($middle_dc gt vsupply - 0.1) & (good_op gt vsupply / 2)
  let ok_all = ok_window & ok_trim & ok_bias & ok_op & ok_loop
  set ok_all = "$&ok_all"
  echo "$mean uA: output common mode $vcm_dc V (op $&vcm_op), outp - outn $error_dc V (op $&error_op), vtrim $trim_dc V, supply current $idd_dc A, intp above the zero level $&intp_op V, intn $&intn_op V, rtp $&rtp_op V, rtn $&rtn_op V, tfast $fast_dc V, tmid $middle_dc V, good $&good_op V"
  if $ok_all
    echo "operating point good"
  else
    echo "operating point wrong, no figures"
    if $mean le 10
      set complete = 0
    end
  end

  if $ok_all
    ac lin 1 100meg 100meg
    let zt = mag(v(outp) - v(outn))
    set zt = "$&zt"

    * the noise analysis saves nothing under a save list
    delete all
    noise v(outp,outn) ipd dec 50 10meg 4g 1
    setplot noise2
    let in_rms = onoise_total / $zt
    let in_ua = in_rms * 1e6
    echo "in_rms_{$mean}_ua = $&in_ua"
    echo "zt_ohm_$mean = $zt"

    * the row takes the worse of no mean and the 10 uA mean, whose shares are listed
    if $mean le 10
      print all > noise_shares_{$mean}.txt
      let higher = in_ua gt $in_worst
      if higher
        set in_worst = "$&in_ua"
      end
    end

    * the record for the plots is the one with the receiver's 10 uA mean
    if $mean eq 10
      setplot noise1
      let in_density = onoise_spectrum / $zt
      wrdata noise_density.txt in_density
    end
  end
  destroy all
end

if $complete
  echo "in_rms_ua = $in_worst"
else
  echo "a case gave no figures, so no worst is printed"
end
.endc
.end
