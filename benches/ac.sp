durmast-tia ac: transimpedance, bandwidth, peaking, output common mode and the offset loop's corner, with 0, 10 and 100 uA of mean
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
save v(vdd) v(outp) v(outn) v(xdut.vtrim) i(vdd) v(xdut.xopen.xcore.vt) v(xdut.xopen.xcore.vr) v(xdut.xopen.dp) v(xdut.xopen.dn) v(xdut.xopen.xcore.xpost_tail) v(xdut.xopen.good) v(xdut.xopen.xocl.intp) v(xdut.xopen.xocl.intn) v(xdut.xopen.xocl.vzr) v(xdut.xopen.xocl.rtp) v(xdut.xopen.xocl.rtn) v(xdut.xopen.xocl.tfast) v(xdut.xopen.xocl.tmid)

set complete = 1
set corner_complete = 1
set tz_worst = 1e9
set bw_worst = 1e9
set peak_worst = -1e9
set vcm_worst = 0.8
set f_low_worst = -1
set peak_low_worst = -1e9

foreach mean 0 10 100
  let current = $mean * 1e-6
  alter @ipd[dc]=$&current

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
  meas tran vdd_dc avg v(vdd) from=1.8u to=2u
  let vcm_dc = (outp_dc + outn_dc) / 2
  let error_dc = outp_dc - outn_dc
  set vcm_dc = "$&vcm_dc"
  set error_dc = "$&error_dc"
  set trim_dc = "$&trim_dc"
  set idd_dc = "$&idd_dc"
  set fast_dc = "$&fast_dc"
  set middle_dc = "$&middle_dc"
  set vdd_dc = "$&vdd_dc"

  * the ac operating point must be the powered-on state, the loop tracking in its slow state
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
  let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt $vdd_dc - 0.1)
  let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
  let ok_op = (abs(vcm_op - $vcm_dc) lt 5e-3) & (abs(error_op - $error_dc) lt 5e-3)
  let ok_loop = (rtp_op ge 5e-3) & (rtp_op le 0.4) & (rtn_op ge 5e-3) & (rtn_op le 0.4) & ($fast_dc gt $vdd_dc - 0.1) & ($middle_dc gt $vdd_dc - 0.1) & (good_op gt $vdd_dc / 2)
  let ok_all = ok_window & ok_trim & ok_bias & ok_op & ok_loop
  set ok_all = "$&ok_all"
  echo "$mean uA: output common mode $vcm_dc V (op $&vcm_op), outp - outn $error_dc V (op $&error_op), vtrim $trim_dc V, supply current $idd_dc A, intp above the zero level $&intp_op V, intn $&intn_op V, rtp $&rtp_op V, rtn $&rtn_op V, tfast $fast_dc V, tmid $middle_dc V, good $&good_op V"
  if $ok_all
    echo "operating point good"
  else
    echo "operating point wrong, no figures"
    set complete = 0
  end

  if $ok_all
    let tail_op = v(xdut.xopen.xcore.xpost_tail)
    set tail_op = "$&tail_op"

    * from 1 khz, below the offset loop's high-pass corner
    ac dec 50 1k 30g
    let zt = db(v(outp) - v(outn))
    if $mean eq 10
      wrdata ac.txt zt
    end
    let ap = db(v(xdut.xopen.dp) - v(xdut.xopen.dn)) - db(v(xdut.xopen.xcore.vt) - v(xdut.xopen.xcore.vr))
    meas ac tz find zt at=100meg
    meas ac ap_db_at find ap at=100meg
    meas ac bw when zt=tz-3 fall=1 from=100meg
    meas ac top max zt from=100meg to=30g
    meas ac top_low max zt from=1k to=100meg
    meas ac zt_low find zt at=1k
    let peak = top - tz
    let bw_ghz = bw / 1e9
    let peak_low = top_low - tz
    echo "tz_dbohm_$mean = $&tz"
    echo "bw_ghz_$mean = $&bw_ghz"
    echo "peak_db_$mean = $&peak"
    echo "vcm_v_$mean = $vcm_dc"
    echo "peak_low_db_$mean = $&peak_low"
    if $mean eq 0
      echo "ap_db = $&ap_db_at"
      echo "tail_v = $tail_op"
    end

    let lower = tz lt $tz_worst
    if lower
      set tz_worst = "$&tz"
    end
    let lower = bw_ghz lt $bw_worst
    if lower
      set bw_worst = "$&bw_ghz"
    end
    let higher = peak gt $peak_worst
    if higher
      set peak_worst = "$&peak"
    end
    let further = abs($vcm_dc - 0.8) gt abs($vcm_worst - 0.8)
    if further
      set vcm_worst = $vcm_dc
    end

    * the high-pass corner, only where the response has risen through it
    let risen = zt_low lt tz - 3
    if risen
      meas ac f_low when zt=tz-3 rise=1 from=1k to=100meg
      let f_low_mhz = f_low / 1e6
      echo "f_low_mhz_$mean = $&f_low_mhz"
    else
      echo "no high-pass corner above 1 kHz at $mean uA: $&zt_low dBohm at 1 kHz"
    end

    * the corner and the low-frequency peaking are judged with the mean
    if $mean gt 0
      if risen
        let higher = f_low_mhz gt $f_low_worst
        if higher
          set f_low_worst = "$&f_low_mhz"
        end
      else
        set corner_complete = 0
      end
      let higher = peak_low gt $peak_low_worst
      if higher
        set peak_low_worst = "$&peak_low"
      end
    end
  end
  destroy all
end

if $complete
  echo "tz_dbohm = $tz_worst"
  echo "bw_ghz = $bw_worst"
  echo "peak_db = $peak_worst"
  echo "vcm_v = $vcm_worst"
  echo "peak_low_db = $peak_low_worst"
  if $corner_complete
    echo "f_low_mhz = $f_low_worst"
  end
else
  echo "a case gave no figures, so no worst is printed"
end
.endc
.end
