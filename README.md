# durmast-tia

durmast-tia is a photodiode transimpedance front end for the receive slice of a short-reach
fibre transceiver, a hard macro on IHP SG13G2. A photodiode current enters at `iin` and a
differential voltage leaves at `outp` and `outn` for the limiting stage, with more than
60 dBohm over more than 3 GHz from a 1.2 V supply that is shared with SerDes logic. The
bandwidth comes from bridged-shunt-series peaking in the post-amplifier ("Bandwidth
Extension Techniques for CMOS Amplifiers", Section III). A replica TIA with a dummy
photodiode network makes the front end pseudo-differential, so supply ripple reaches both
outputs alike. The macro powers down between bursts and wakes from `en` in under 100 ns.
An offset-cancellation loop sinks the photocurrent's mean and the offset at the two TIA
inputs, so the output is centred on 0 V, where the next stage decides. It integrates fast
while the error is large and slowly once it is small, and it is reset while `en` is low.
A burst's light may start when `en` rises or later, and its bits are valid from 100 ns after
the later of the two. A second revision of the loop, which corrects in the current domain and
chooses its rates by held states, is built but does not yet hold every row; it is in the history at
commit 6d399bd, and `doc/design_notes.md` ("Offset loop, second revision") gives its state.

The circuit is hand-written SPICE for ngspice with sg13_lv MOS devices, rppd, rsil and
cap_cmim. The coils are lumped models with a Q of 8 at 4 GHz and are placed outside the core.

## Block diagram

```
                 durmast_tia: durmast_tia_open with iin_fb, rin_fb, the trim gate, the sink gates and sp, sn closed
              +------------------------------------------------------------------+
 iin --+----->| iin      tia (main), sink on ocp ----- vt --+                    |-- dp/dn -- L2 3 nH --> outp/outn --+
       +----->| iin_fb                                      +--> postamp         |-- lp/ln -- L1 6 nH --> vdd         |
         +--->| rin      tia (replica), sink on ocn - vr --+    pair, RL, CB,   |                                     |
         +--->| rin_fb   pd_dummy on rin                         Rt, trim, sense |                                     |
              +------------------------------------------------------------------+                                     |
                  ^ en_b, vbp           ^ ocp, ocn          ^ en_buf, trim gate  | vcms                               |
              +---------+  pre  +-----------------------------------+   +------------------------------------+        |
              | startup |------>| bias: mirror, 2/3 VDD reference,  |   | ocl: sense, tracking pair,         |<- sp, sn
              |         |       | common-mode OTA, enable buffer    |   | dead-zone fast pairs, integrator,  |
              |         |--good-------------------------------------+-->| reset while en or good is low      |
              +---------+       +-----------------------------------+   +------------------------------------+
                                  ^ ibias (100 uA), en                    ^ vbp, en_b
```

The core brings each TIA's feedback return (`iin_fb`, `rin_fb`), the replica's input (`rin`) and the two sink
gates (`ocp`, `ocn`) out as pins. `durmast_tia_open` holds the core, bias, start-up circuit, offset loop, coils and
wire loads once, with the feedback returns, the trim gate, the sink gates and the loop's sense inputs (`sp`, `sn`)
as ports, and `durmast_tia` joins them. The stability testbenches open `durmast_tia_open` at those ports, so they
break both TIA loops, the common-mode loop and the offset loop on the extracted core. A later limiting chain can
close the offset loop at its own decision node through `sp` and `sn`.

| Port | Direction | Function |
|---|---|---|
| iin | input | photodiode current, into the main TIA |
| outp, outn | output | differential output, rises with photocurrent, 0.72 to 0.88 V common mode |
| en | input | active-high enable, a level buffered by two inverters (the macro has no logic) |
| ibias | input | 100 uA bias current from the SoC |
| vdd, vss | supply | 1.08 to 1.32 V |

The macro has no logic. `en` is a level buffered by two inverters, so there is no logic
testbench or digital flow.

| Block | File | Contents |
|---|---|---|
| durmast_tia | `cells/durmast_tia.spice` | top level: `durmast_tia_open` (core, bias, startup, the four coils) with its loops closed |
| core | `cells/core.spice`, `layout/core.py` | main and replica TIA, dummy network, post-amplifier, the two correction sinks; the drawn block |
| tia | `cells/tia.spice` | shunt-feedback common-source TIA with a PMOS source and a power-down header |
| pd_dummy | `cells/pd_dummy.spice` | 150 fF cap_cmim in series with 20 ohm rsil |
| postamp | `cells/postamp.spice` | NMOS pair, rppd loads, bridge capacitors, resistor tail with trim NMOS, common-mode sense |
| coil | `cells/coil.spice` | lumped coil: L, series R for Q = 8 at 4 GHz, 2.5 fF/nH at each end |
| bias | `cells/bias.spice` | enable buffer, bias mirror, 2/3 VDD reference with a capacitor to `vdd`, common-mode OTA |
| startup | `cells/startup.spice` | supply-good detector with hysteresis (`good`) and a hold of `pre` of 5.9 to 8.4 us |
| ocl | `cells/ocl.spice` | offset-cancellation loop: sense, tracking pair, dead-zone fast pairs, integrating capacitors, common-mode hold, reset |

## Layout

The core is drawn by `layout/core.py` (`make layout`) with the PDK's PCells and plain wires,
102.4 by 78.2 um (8006 um2). The input devices of the main and replica TIAs stand in four
columns ordered A B B A, each under two rows of PMOS source halves, with dummies at the end
of every row. The two correction sinks stand mirrored in the middle of the input row, each
drain under its own input track. The TIA sources' ground and the PMOS sources' supply are
strapped on Metal1 to Metal4 and fed from both ends, so the hand-calculated drop differs by
0.26 and 0.50 mV between the A and B columns. RD and Rf are interleaved A B B A with shorted
dummies, and both feedback returns leave the core 1.2 um from their inputs. The
post-amplifier pair is a cross-quad directly above the TIA outputs, each load sits under its
own bridge capacitor, and the dummy photodiode network is placed at the end of the replica's
input track. The coils, bias, start-up circuit and offset loop block stay schematic and
outside the core. `vdd` and `vss` have a pin at each end of the core, and both must be
connected. `signoff run signoff/core.toml` checks it with the PDK's KLayout DRC deck and with
LVS through Magic and netgen, and extracts it (C only, 354 fF of wiring). Every testbench of
`signoff/durmast_tia.toml` simulates that extraction.

![Drawn core](doc/layout.png)

The picture is written by `docgen/layout_png.py` (`make layout-png`).

## Results

The figures below are from the whole `signoff run` of both configurations in `.ci/run`, on a
clean clone of commit 3aeff0f, which met every locked row (SIGNOFF PASS for the core, SIGNOFF
OPEN for the macro, open only on the rows in `signoff/pending`). The commits after it change only
documents, the datasheet's generator and the text of the pending reasons. The core is the C-only extraction of the drawn layout, and the bias, start-up
circuit, offset loop block, coils and top level are schematics with estimated wire loads.
The five corners are the specification's: tt at 1.2 V and 27 C, ss at 1.08 V with wcs
passives, ff at 1.32 V with bcs passives, each at -40 C and 85 C. The worst value over the
corners is given with its corner. signoff labels these rows "on the schematic" because the
bias, start-up circuit and loop block have no layout.

| Row | Limit | Worst | Corner | Testbench |
|---|---|---|---|---|
| transimpedance at 100 MHz | at least 60 dBohm | 63.7 dBohm | ff_hot | ac |
| output common mode | 0.7 to 0.9 V | 0.719 and 0.882 V | ss_hot, ff_cold | ac |
| the same, every one of 30 mismatch samples | 0.7 to 0.9 V | 0.708 V | ss_hot | psrr |
| bandwidth | at least 3.0 GHz | 3.07 GHz | ss_hot | ac |
| peaking | at most 1.5 dB | 0.56 dB | ff_cold | ac |
| input noise, 10 MHz to 4 GHz | at most 1.2 uA rms | 0.79 uA rms | ff_hot | noise |
| supply ripple referred to the input, worst of 30 mismatch samples, with no photocurrent | at most 0.5 uA peak | 0.264 uA | ss_cold | psrr |
| wake-up from `en`, the loop's settling in it | at most 100 ns | 91.5 ns | ss_hot | wake |
| wake-up 500 ns after power-on | at most 100 ns | 93.5 ns | ss_hot | wake_poweron |
| wake-up after the recorded `en` gap or pulse with the longest wake-up (1 us gap) | at most 100 ns | 90.0 ns | ss_hot | burst |
| active power | at most 20 mW at tt | 11.2 mW | tt | supply |
| powered-down current, settled after the pre-charge hold | at most 20 uA | 2.0 to 4.4 uA | the five corners | supply |
| the same in the hold, averaged from 1 to 5 us | at most 20 uA | 18.7 uA | ff_hot | supply |
| TIA loop phase margin, main and replica | at least 45 deg | 72.3 deg | ff_cold | loop |
| common-mode loop phase margin | at least 45 deg | 59.0 deg | ff_cold | cmloop |
| start-up after a 100 ns or 1 us supply ramp | at most 1000 ns | 478 ns | ss_hot | startup |
| start-up after a 10 us ramp, from the supply's end of ramp | at most 1000 ns | 0 ns | every corner | startup |
| PRBS7 eye at 5 Gb/s, 20 uA peak to peak, mid-eye | at least 50 % at tt | 92.9 % | tt | rx |
| bit errors of the same, mid-eye | none | none | every corner | rx |
| bits wrong decided at 0 V, light at `en` + 1 ns and + 60 ns | none | none | every corner | rx |
| eye about 0 V, the same runs, at the worst recorded PRBS start | at least 50 % | 39.2 %, pending | ss_hot | rx |
| residual offset with the 10 uA mean, input-referred | at most 1 uA | 0.997 uA | ss_cold | residual |
| the same, each of 30 mismatch samples | at most 1 uA | 1.90 uA, and ss_cold sample 28 stopped by ngspice, pending | ff_hot | residual |
| no bit wrong at 0 V after 72 identical ones and zeros | none | 28 wrong, pending | ff_cold | runs |
| offset loop phase margin, small and large error, with no photocurrent | at least 45 deg | 57.6 deg | ff_cold | olloop |
| offset loop high-pass corner in tracking | at most 1 MHz | 2.96 MHz, pending | ff_hot | ac |
| the hardest recorded burst pair (20 then 200 uA peak to peak, `en` low 20 ns), wrong at 0 V | none | 126 wrong, pending | ff_cold | pair |
| bandwidth, stretch | at least 4.5 GHz | 3.07 GHz, missed | ss_hot | ac |
| eye from the model, stretch | at least 70 % | 95.7 % | ff_cold | model |
| model bandwidth against the transistors | within 10 % | 0.95 % | ff_cold | model |
| model bandwidth (own row) | at least 3.0 GHz | 3.08 GHz | ss_hot | model |

The rows marked pending are the offset loop's own rows that the loop still misses, each listed
in `signoff/pending` with its best figure and described, with the attempts made, in
`doc/design_notes.md`. No locked row of the specification is among them.

With the 10 uA mean of the 20 uA stream the offset loop's small-error margin is below 45 degrees
at ff_cold, and at ff_cold some mismatch samples keep a small limit cycle after a wake-up. With
the stream's 10 uA mean the supply ripple referred to the input is higher at every corner, still
within the limit.

The burst's timing is a condition of use. The loop is held in reset while `en` is low or the
supply is not yet good, so every burst starts from zero correction, whatever the length of the
gap before it. The light may arrive when `en` rises or later, and bits are valid from 100 ns
after the later of the two. Bursts of 200 uA peak to peak are not acquired at ff_cold, where the
loop limit-cycles (`doc/design_notes.md`); the bursts recorded without error there are of 20 uA. The loop costs about 0.1 mW. It adds no input noise that the noise
testbench resolves (0.515 to 0.795 uA against 0.52 to 0.79 uA before it), but it takes the
bandwidth at ss_hot from 3.21 GHz (the drawn sinks alone) to 3.07 GHz, 7 % below the 3.30 GHz
of the core before the sinks, over the loop's own budget of 3 %. Scratch runs place
the loss on `outp` and `outn`, in the capacitance of the loop's sense resistors and sense wires
(`doc/design_notes.md`).

![Eye at tt, decided at 0 V](doc/eye_tt.png)

The residual offset over the mismatch run, and the offset at the limiting stage's copy, are
tabulated per corner in `doc/datasheet.md`. The untrimmed offset before the loop was 5.3 to
7.2 mV at the output, 3.1 to 3.7 uA referred to the input. After power-on with `en` low, the
pre-charge divider draws 9.3 to 18.7 uA averaged from 1 to 5 us, and `pre` falls 5.9 to 8.4 us
after the 100 ns ramp starts. The powered-down row judges that average as well. Later in the
hold, before `pre` falls, the supply current rises above 20 uA at ff_hot and ff_cold, while the
start-up circuit's trigger on its timer node conducts.

The sweeps outside CI were run on the final loop block, on the extracted core, and their
tables are generated with the commands that made them. `doc/bursts.md` (`make bursts`): every
`en` gap from 0.5 ns to 1 us and every pulse wakes within 90.1 ns, the longest after a 1 us gap at
ss_hot, which the `burst` testbench now takes as its default. Of the 30 loud and soft burst
pairs, 6 miss: the loop limit-cycles on a 200 uA peak-to-peak burst at ff_cold (114 to 126 wrong
at 0 V), and 7 bits are wrong at ss_cold for 20 then 200 uA after a 20 ns gap; the hardest is the
`pair` testbench's default. `doc/phases.md` (`make phases`): no wrong bit at 0 V at any of 16 PRBS
starts at any corner, and the eye about 0 V at ss_hot is 39.1 to 40.1 %; the worst start is the
`rx` testbench's default. `doc/startup_mean.md` (`make startup-mean`): start-up with the 10 uA
mean within 482 ns over 30 samples at tt, ss_cold and ff_hot, with one run that ngspice stopped
(listed there). The crossing runs (`doc/crossings.md`, `make crossings`) were made before the
offset loop was wired and were not repeated with it.

Six faults are planted as patches on a copy and must be caught: the replica's dummy network
left out of the schematic and the drawing fails supply_rejection, the OTA's output tied low
fails the supply testbench, `pre` taken straight from the detector fails start_up_fast_ramp,
L1 and L2 exchanged at the top level fail the bandwidth row on the transistors and the own
row model_bandwidth in the model, the offset loop's sense inputs exchanged at the top level
fail residual_offset, and the dummy network's capacitor drawn onto the replica's output
fails LVS.

![Transimpedance at the five corners](doc/ac_response.png)

![Model against the transistors at the five corners](doc/model_ac.png)

The plots are written by `docgen/plots.py` (`make plots`) from the run folders of the last
whole `signoff run`, and `doc/datasheet.md` holds them all with the tables (`make datasheet`).

## Behavioural model

`model/` (numpy and scipy) computes the receiver from block parameters. The TIA is the
two-node shunt-feedback stage with the photodiode on its input, whose input resistance is
(Rf + 1/Go)/(1 + A). The pair drives the bridged-shunt-series network of equation (5) of
"Bandwidth Extension Techniques for CMOS Amplifiers" (Section III), written with the coils'
series loss, and the pair's gate-drain capacitance loads the TIA outputs with the gain that
this network gives. The model also gives the input noise from Rf, RD, M1, the PMOS source
and the post-amplifier for both TIAs, the supply ripple that reaches the two TIA outputs
differently, the input-referred offset and the eye of a PRBS.

The `model` testbench (`python3 -m model.bench`, a command testbench of
`signoff/durmast_tia.toml`) fits the parameters at each corner from ac and noise runs of
the macro on the extracted core with alterable shorts that isolate each block, reads the
coils from `cells/durmast_tia.spice`, runs the whole receiver's ac response on the same
netlists, and prints both bandwidths, `bw_err_pct` and `eye_pct`. In the signoff run of
`.ci/run` its bandwidth is within 0.95 % of the transistors' at every corner. It shows less
peaking than the transistors, and its supply and offset terms are estimates
(`doc/design_notes.md`).

The model also holds the offset loop (`model/loop.py`). A block run drives the loop block in
place at its sense inputs with the loop closed at dc, once with no light and once with the
10 uA mean, and fits the transfer to the sink gates as an integrator with a finite gain and
the sense pole, A0 / ((1 + s/w0)(1 + s/wp)). With the sinks' transconductance gs from the
same run's operating point and the model's own transimpedance Z(s), the loop gain is
T(s) = gs Z(s) H(s), and the closed-loop transimpedance Z/(1 + T) gives the high-pass corner.
The residual offset is the mean's leftover, 10 uA/(1 + T(0)), beside the sigma of the loop
block's offset from the mismatch of its tracking pair, loads, mirrors and pulls over the
transimpedance. In the pre-CI runs of the model testbench at the five corners its corner
agrees with the transistors' within 6 % (0.070 against 0.067 MHz at ss_cold, 3.34 against
3.31 MHz at ff_hot), and at tt it gives a leftover of 0.31 uA and a sigma of 0.46 uA.
`tests/test_model.py` checks the bandwidth extension of 1.85 for shunt peaking at
m = sqrt 2, equation (5) and the model's network against a nodal solution at the paper's
and the project's values, and the measurement code.

`make sensitivity` runs the model at the five corners and estimates the input sensitivity
from a PRBS15 at 5 Gb/s with the model's noise (`doc/sensitivity.md`): 7.7 to 12.4 uA
peak to peak at a bit error ratio of 1e-12. These are model estimates.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with its venv
module (the python3-venv package on Debian and Ubuntu), KLayout with its Python module
(`$PYTHON_EXE`), Magic, netgen and the `signoff` command of this machine's image. `signoff` is the project's sign-off: only a run whose last line reads
SIGNOFF PASS is signed off. `signoff/core.toml` ends in SIGNOFF PASS. `signoff/durmast_tia.toml`
ends in SIGNOFF OPEN: every row of the specification and every locked row is met, the stretch
bandwidth row is printed as missed (a stretch row gates nothing), and the offset loop's own
rows that it still misses stand in `signoff/pending`, which CI prints.

`make setup` makes the project's own Python environment in `build/venv` with
`python3 -m venv` and installs numpy, scipy, matplotlib and pytest into it from PyPI. Every
target that runs Python or `signoff` depends on it and puts `build/venv/bin` first on PATH, so
the testbenches' post commands (`python3 -m meas...`) run in it as well. The layout runs with
`$PYTHON_EXE`, by default the `python3` found on PATH when make starts, which must import
`klayout.db`. `.ci/run` installs make and python3-venv with apt-get where they are missing.

The whole receiver at typical, a PRBS7 from enable on the extracted core, is the main job
(it sets up the environment and draws the core first):

    make main

The tests (pytest for the measurement scripts and `signoff run` on each configuration):

    make test

`make sim BENCH=ac CORNER=ss_hot` runs one testbench at one corner. `make layout` draws the
core into `build/layout/core.gds`, and `signoff extract signoff/core.toml core` checks LVS in
seconds while drawing. `make crossings`, `make bursts`, `make phases` and `make startup-mean`
run the sweeps outside CI and rewrite `doc/crossings.md`, `doc/bursts.md`, `doc/phases.md` and
`doc/startup_mean.md` (`JOBS=N` sets the simulations side by side).

## Documents

The generators of the documents and their pictures are in `docgen/`, apart from the
testbenches' measurement scripts in `meas/`, and each generated file names the generator that
made it.

- `doc/design_review.rst`: the findings of the design review and the testbench that covers each.
- `doc/design_notes.md`: the current split, the peaking network's sizing, the margin resizing, the offset contributions, the drawn core's parasitics, the supply rails, the offset loop's sizing and attempts, and every design failure met, with its cause and fix.
- `doc/datasheet.md`: the reference datasheet with every row of the specification over the corners, the offset, power-on current, area, component sizes, the residual offset, the burst timing, the loop's devices and plots, generated from a whole signoff run by `make datasheet`.
- `doc/crossings.md`, `doc/bursts.md`, `doc/phases.md` and `doc/startup_mean.md`: the runs at the crossings, the enable bursts and burst pairs, the PRBS starts and start-up with the mean, generated.
- `doc/sensitivity.md`: the model's input sensitivity at each corner, generated by `make sensitivity`.
