durmast-tia noise: output noise 10 MHz to 4 GHz over the 100 MHz transimpedance
.include benches/fixture.inc

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0 ac 1

.csparam vsupply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) i(vdd)

* dc levels from power-on
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
meas tran trim_dc avg v(xdut.vtrim) from=1.8u to=2u
meas tran idd_dc avg i(vdd) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
set vcm_dc = "$&vcm_dc"
set trim_dc = "$&trim_dc"
set idd_dc = "$&idd_dc"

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

ac lin 1 100meg 100meg
let zt = mag(v(outp) - v(outn))
set zt = "$&zt"

delete all
noise v(outp,outn) ipd dec 50 10meg 4g 1
setplot noise2
let in_rms = onoise_total / $zt
let in_ua = in_rms * 1e6
echo "in_rms_ua = $&in_ua"
echo "zt_ohm = $zt"
print all > noise_shares.txt

* input-referred density against the 100 MHz transimpedance
setplot noise1
let in_density = onoise_spectrum / $zt
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt in_density
.endc
.end
