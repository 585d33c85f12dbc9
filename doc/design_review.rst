Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with the PDK's model files, ran no simulation, and
reported the faults DR1 to DR10. A second reading of the plan and the specification gave
cases R1 and R2, again without simulation. A review of the first receiver on the schematic,
with ``.ci/run`` and some testbenches at five extra corners, gave DR11 to DR16. A review of
the drawn receiver gave DR17 to DR21, a review of the offset-cancellation loop's plan,
before its design, gave DR22 to DR26, a review of the first loop block gave DR27 to DR33, a review
of the second revision's plan gave DR34 to DR37, and runs outside the testbenches gave DR38 and DR39.
Each row
names the testbench or run that covers it and what that run has shown so far. "Signoff run"
is the whole ``signoff run`` of ``signoff/durmast_tia.toml`` and ``signoff/core.toml`` in
``.ci/run`` on a clean clone, over the five corners, with the core simulated from the C-only
extraction of its layout and the bias, start-up circuit, coils and top level as schematics.
"Crossings" is ``make crossings`` (``doc/crossings.md``, made before the offset loop), and
"bursts", "phases" and "startup-mean" are ``make bursts``, ``make phases`` and ``make startup-mean``
(``doc/bursts.md``, ``doc/phases.md``, ``doc/startup_mean.md``), on the same netlists. "Scratch run" is a run on a patched copy of the
project, made once and not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1
     - A reference of 100 uA into 8 kohm spreads 0.713 to 0.890 V over corners and leaves 0.19
       V of load drop at ss_hot, so the post-amplifier gain and the transimpedance fall below
       the limit.
     - blocks transimpedance at ss_hot
     - The output common mode is 2/3 VDD from a resistor divider in ``bias``, held by the
       common-mode loop, so the load drop is at least 0.36 V at 1.08 V.
     - ``ac`` testbench prints ``vcm_v``, ``tz_dbohm`` and ``ap_db``. Signoff run: 0.717 to
       0.881 V, 63.9 to 66.6 dBohm and a post-amplifier gain of 9.0 to 11.7 dB. Crossings:
       0.718 to 0.880 V and 62.3 dBohm at least (ss_bcs).
   * - DR2
     - The TIA's input pole was taken as Rf Ct/(1 + A). It is (Rf + RD)/(1 + A), and A is bound
       by the drop on RD.
     - blocks bandwidth at ss_hot and ss_cold
     - A PMOS source on ``vbp`` carries most of M1's current, so RD can be large and A stays
       above 6 at ss_hot.
     - ``loop`` testbench prints the loop gain at low frequency (``dc_gain_db``) for main and
       replica. Signoff run: 18.2 to 21.4 dB. The ``model`` testbench fits the main TIA's
       two-port from ac runs on the extracted core and prints A = gm/Go. Signoff run: 7.4
       (ss_hot) to 10.3 (ff_cold). ``tests/test_model.py`` checks the model's input resistance against
       (Rf + 1/Go)/(1 + A). A TIA-only ac testbench is not in the project.
   * - DR3
     - At the paper's normalised values the BSS response sags near the TIA's corner, and the
       coil's port capacitance raises kC.
     - risks bandwidth at ss_hot
     - The network is sized from equation (5) with the real kC (about 0.6) and retuned on
       transistors to lift the response at the TIA's corner. The arithmetic is in
       ``doc/design_notes.md``.
     - ``ac`` testbench on the extracted core. Signoff run: 3.30 GHz at ss_hot and 0.66 dB of
       peaking at ff_cold, with L1 at 6 nH (see DR11). Crossings: 3.56 GHz at least (ff_wcs)
       and 3.97 GHz at ss_bcs. The ``model`` testbench evaluates equation (5)'s network with
       the fitted drain, bridge and load capacitances and the coils' losses. Signoff run: it
       agrees with the transistors' bandwidth within 0.06 to 0.75 % (row ``model_agreement``);
       ``tests/test_model.py`` checks the network against a nodal solution.
   * - DR4
     - A fixed RC wake window was shorter than the bias, TIA and loop sequence, and the narrow
       loop that followed left the gain low at 100 ns.
     - blocks wake_up at ff
     - The reference has a capacitor to ``vdd`` and follows the supply above about 300 kHz. One
       wide common-mode loop, no wake window.
     - ``wake`` testbench with the PRBS's 10 uA mean and a 100 MHz tone, final values from the
       last 200 ns of a 700 ns run, checked against the spans before. Signoff run: 21.0 to 38.0
       ns. Crossings: 26.6 to 36.6 ns.
   * - DR5
     - At power-on with ``en`` high the one-shot never fired and the kick had no end condition.
     - blocks start_up
     - ``startup`` holds ``pre`` while the supply is below its trip point (0.67 to 0.96 V) and
       for 6 to 8.5 us after, whatever ``en`` is, and re-arms when the supply falls.
     - ``startup`` testbench with a 100 ns ramp (``en`` tied to the supply) and a 1 us ramp
       (``en`` already high), judged by the start-up row, and a 10 us ramp (``en`` tied to the
       supply), judged by the own row ``start_up_slow_ramp`` from the supply's end of ramp.
       Signoff run: 63 to 161 ns for the two short ramps, and 0 ns after the end of the 10 us
       ramp at every corner. From the supply's minimum the 10 us ramp reads 878 ns at tt and
       1.71 us at ff_hot and ff_cold, because the output common mode is 2/3 VDD and follows the
       rest of the ramp to 1.32 V. The ramps run at all five corners, tt, ss_cold and ff_hot
       among them.
   * - DR6
     - A short ``en`` gap left a one-shot charged, and ``vtrim`` was undefined in power-down.
     - blocks wake_up for bursts
     - No timed memory in the enable path. An NMOS clamp holds ``vtrim`` at ``vss`` in power-
       down.
     - ``wake`` and ``rx`` check ``vtrim`` at ``vss`` before enable. Bursts with ``en`` gaps
       of 5, 20, 100 and 1000 ns and pulses of 10, 30 and 60 ns at the five corners: wake-up
       in 20.5 to 42 ns, and 1.9 to 3.2 uA powered down after each pulse. The longest, the 5 ns
       gap at ss_hot, is the ``burst`` testbench of the own row ``wake_after_burst``. Signoff
       run: 20.5 to 42 ns.
   * - DR7
     - Ripple at the TIA outputs becomes tail current in the resistor tail, and with a worst-
       of-30 offset, the photodiode against its dummy and loop-gain mismatch the referred
       ripple reaches 0.5 to 0.64 uA at ss_hot.
     - risks supply_rejection_mismatch
     - The reference follows the ripple, A is high, and the TIA's PMOS source takes most of
       M1's current. The tail node sits at 0.08 to 0.09 V, below the planned 0.2 V (see the
       design notes).
     - ``psrr`` with 30 mismatch samples at every corner prints each sample's output offset
       (``offset_mv``). Signoff run: 0.106 uA nominal (ff_hot) and 0.129 uA worst of 30 samples
       (ff_hot). The run at tt with ``vtrim`` held is not run. Planted fault
       ``dummy_unconnected``, which removes the network from the schematic and the drawing,
       fails the supply-rejection row (0.66 to 0.88 uA).
   * - DR8
     - Testbenches could pass a failed state: an empty offset criterion, a short run's final
       value, a railed OTA, a load on ``vdd``, a loop without its load.
     - stability, wake-up, start-up and supply rejection could read as met
     - Every deck checks its operating point and prints no figure when it is wrong. DC levels
       come from transients. Loads and the bias reference run from their own supplies. The
       loops are broken in place.
     - Planted fault ``ota_output_low`` (the ``vtrim`` clamp driven from ``vdd``) fails the
       ``supply`` testbench through its operating-point check. Scratch run at tt: ``psrr`` and
       ``wake`` printed no figure, and ``startup`` stopped with a time step too small, which is
       no catch.
   * - DR9
     - The noise split left out RD and understated the post-amplifier.
     - risks noise at ss_hot
     - The budget counts Rf, RD, M1 and the post-amplifier for both TIAs.
     - ``noise`` testbench prints the integrated input noise and each block's share. Signoff
       run: 0.52 to 0.79 uA rms. At ss_hot, on the extracted core with its devices grouped by the
       nets they touch: 41.4 % main TIA, 42.3 % replica TIA, 13.4 % post-amplifier, 1.4 %
       dummy network, 0.9 % photodiode series resistor. The ``model`` testbench counts Rf, RD,
       M1, the PMOS source and the post-amplifier for both TIAs from block noise runs. Signoff
       run: 0.53 to 0.81 uA rms.
   * - DR10
     - The runs take 30 to 40 CPU minutes and long wake runs take minutes per corner.
     - risks the CI time aim
     - Corners run side by side, transient testbenches are kept short, sweeps are make targets.
     - ``.ci/run`` on a clean clone with the extracted core, the model testbench and five
       faults: 9.7 minutes of wall time on 8 cores for the whole run, against the aim of 30
       minutes. Its CPU time was not recorded; the run before the model took 60 CPU minutes.
       The first receiver on the schematic took 82 s.
   * - R1
     - Power-on with ``en`` low left the reference uncharged, so the first wake-up after power-
       on took far over 100 ns.
     - blocks wake_up after power-on
     - The supply-good detector and the pre-charge work whatever ``en`` is, and ``pre`` is
       released by the timer, which also runs in power-down.
     - ``wake_poweron`` testbench (own row ``wake_after_power_on``): 100 ns ramp with ``en``
       low, ``en`` rising 500 ns later. Signoff run: 21.0 to 37.6 ns. Scratch run at tt with
       ``pre`` never asserted: the gain still drifted by 0.41 dB 700 ns after enable, so no
       final value was found.
   * - R2
     - ``pre`` let go before a fast supply ramp ended, so the reference followed the rest of
       the ramp one for one and ended high.
     - blocks start_up
     - ``pre`` is held for 6 to 8.5 us after supply-good, so the reference tracks 2/3 of the
       supply until the ramp has ended.
     - ``startup`` testbench judges the output common mode and the differential output as well
       as the bias after a 100 ns ramp to the corner's supply (own row ``start_up_fast_ramp``).
       Signoff run: 63 to 81 ns. Planted fault ``pre_not_held`` (``pre`` taken from the
       detector) fails that row with 2.5 to 3.5 us.
   * - DR11
     - The transimpedance was 60.04 dBohm at ss with bcs passives (1.08 V, 85 C) and the
       bandwidth 3.25 GHz at ss_hot before any drawn wiring, with 7.1 mW of 20 mW spent.
     - blocks transimpedance and bandwidth on the extracted core
     - M1 doubled to 96 um and the PMOS source to 128 um a TIA, Rf 655 ohm, the pair 60 um a
       side, RL 336 ohm, CB 220 fF, four recorded attempts (``doc/design_notes.md``). On the
       schematic with the old wire loads every corner and crossing had at least 62.3 dBohm,
       3.80 GHz, at most 0.67 dB and 0.83 uA rms, at 11.0 mW. The drawn core then put about
       52 fF on each TIA output, against 12 fF estimated, and L1 went from 5 to 6 nH.
     - Crossings and the ``ac`` row on the extracted core. Signoff run: 63.9 dBohm and
       3.30 GHz at their least, 0.66 dB of peaking. Crossings: 62.3 dBohm and 3.56 GHz at their
       least. The target of 3.6 GHz is met on the schematic, not on the extracted core.
   * - DR12
     - The untrimmed output offset had a sigma of 10 to 17 mV over 30 samples, 8 to 14 uA
       referred to the input.
     - risks the product's use; no row
     - Contributions computed from the PDK's mismatch sigmas at tt: M1's length and threshold
       and the pair's threshold dominate. M1 and its source became two instances each, the
       pair went back to 0.2 um, RL to 6 um wide. Schematic: 9.1 mV at tt (was 15.7 mV).
     - ``psrr`` prints ``offset_mv`` and ``offset_ua`` for each of 30 samples. Signoff run on the
       extracted core: 5.3 to 7.2 mV, 3.1 to 3.7 uA referred to the input, per corner in the
       README. The extraction draws mismatch per finger, which lowers these figures against
       the schematic's. The ``model`` testbench's offset term (threshold and gain factor of M1,
       the PMOS source and the pair, RD and RL, over each side's total area, lengths left
       out) gives 3.5 to 4.3 uA in the signoff run.
   * - DR13
     - The output common mode window leaves 16 to 24 mV by construction, and only an
       operating-point check guarded it under mismatch.
     - risks output_cm under mismatch
     - ``psrr`` prints ``vcm_v`` and the own row ``output_cm_mismatch`` holds it for every
       sample.
     - Signoff run: 0.708 to 0.891 V over 30 samples at each of the five corners.
   * - DR14
     - The loop testbenches rebuilt the macro's wiring and would have simulated a schematic
       TIA beside the extracted core.
     - blocks tia_stability on the extracted core
     - The core brings ``iin_fb``, ``rin`` and ``rin_fb`` out as pins. ``durmast_tia_open``
       holds the macro once with the feedback returns and the trim gate as ports, and
       ``durmast_tia`` closes them.
     - ``loop`` and ``cmloop`` open ``durmast_tia_open``; ``tests/test_bench_wiring.py`` fails
       if a deck instantiates a block of the macro. Signoff run on the extracted core: 72.1
       to 76.1 degrees for both TIAs, 59.3 to 80.0 degrees for the common-mode loop.
   * - DR15
     - The powered-down current was judged 0.8 us after ``pre`` let go at ss_hot, and the
       pre-charge divider draws about 40 uA with ``en`` low for 6 to 8.5 us after power-on.
     - risks powered_down_current; undocumented start-up current
     - The ``supply`` testbench judges the powered-down current 17 us after the ramp and prints
       the current and hold of ``pre`` with ``en`` low (``ipo_ua``, ``pre_hold_us``). The
       pre-charge current was first stated in the README, then lowered (DR18).
     - Signoff run before DR18: 1.9 to 3.2 uA powered down, and 34 to 56 uA for 5.9 to 8.4 us
       after power-on. Since DR18 see that row.
   * - DR16
     - The planned layout fault, an Rf drawn one square short, cannot fail LVS, because resistor
       bodies are not compared.
     - the layout fault would catch nothing
     - The planted layout fault joins the dummy network's capacitor to the replica's output in
       ``layout/core.py``.
     - ``[[fault]]`` of ``signoff/core.toml`` (``tests/faults/dummy_cap_to_output.patch``).
       Signoff run: caught by LVS, and the clean core passes DRC and LVS.
   * - DR17
     - The next stage decides at 0 V. The replica sees no photocurrent, so the 10 uA mean of
       the PRBS put the zero bits at 0 V plus the untrimmed offset and the ones at 34 to 44 mV;
       decided at 0 V, 49 to 61 of 246 bits were wrong at every corner.
     - blocks the product's use by the next stage
     - The burst-mode offset-cancellation loop ``ocl`` with two sinks in the core, one on each
       TIA input. The ``rx`` testbench decides at 0 V as well as at the output's mean.
     - ``rx`` (own rows ``decision_at_zero`` and ``eye_at_zero``, light at ``en`` + 1 ns and
       + 60 ns), ``residual``, ``runs`` and ``pair``. Signoff run: no bit wrong at 0 V at any
       corner; the eye about 0 V is 80.2 to 91.6 % except at ss_hot (41.3 and 47.4 %, pending);
       the mid-eye figures of the locked rows read 89.6 to 95.6 % with no error. Before the loop
       (scratch run at tt on the schematic): 44 of 254 wrong at 0 V.
   * - DR18
     - After power-on with ``en`` low the pre-charge divider drew 34 to 56 uA for 5.9 to 8.4 us,
       over the 20 uA of the powered-down row, which was judged only after the hold.
     - risks powered_down_current
     - The pre-charge divider is five times weaker (137 ns against 27 ns). The ``supply``
       testbench prints the hold window's current as another ``ipd_ua``.
     - ``supply``: signoff run 9.3 to 18.7 uA averaged from 1 to 5 us in the hold (ff_hot) and
       2.0 to 4.4 uA after it. ``startup``: 323 to 479 ns after the 100 ns ramp (was 63 to 161
       ns), within the 1000 ns row; ``wake_poweron`` 45.5 to 88.0 ns.
   * - DR19
     - The TIA sources' ground and the PMOS sources' supply ran on 0.94 um Metal1 rails fed
       from one end, 21 to 42 mV at the A B B A columns, whose curved part a common-centroid
       order does not cancel.
     - risks the output offset and headroom at 1.08 V
     - Ground strapped on Metal1 to Metal4 and the supply on Metal1 and Metal2, both fed from
       both ends through via arrays; the single-cut feeds replaced by arrays.
     - Hand calculation from the drawn geometry in ``doc/design_notes.md``: the A to B
       difference went from -2.71 to -0.26 mV (ground) and from -2.38 to -0.50 mV (supply).
       Not simulated, since the extraction is C only.
   * - DR20
     - The feedback-return pins sat 67 um (main) and 37 um (replica) from their inputs, joined
       at the top level by equal 1 fF loads.
     - risks input matching and bandwidth
     - Both pins 1.2 um from their inputs; the join's load from the kit's Metal2 data, 0.09 fF.
     - ``loop`` on the extracted core: signoff run 72.3 to 76.2 degrees for both TIAs, the two
       within 0.2 degrees at every corner. ``ac`` at ss_hot: 3.07 GHz with the loop in
       (3.21 GHz with the sinks drawn and no loop, scratch run).
   * - DR21
     - During wake-up the differential output swings about -29 to +35 mV and the common mode
       overshoots after a short ``en`` gap; a fast loop that integrates this would carry it
       into its final state.
     - risks the loop's settling inside the wake row
     - The loop is held in reset while ``en`` is low, its bias is a copy of the ``ibias`` diode
       so it wakes with ``en``, and the fast paths act only past a dead zone of about 4 mV.
     - ``wake`` and ``burst`` with the loop: signoff run at 3aeff0f 47.6 to 91.5 ns for the
       wake-up and 47.6 to 90.0 ns after the 1 us gap (the longest of ``doc/bursts.md``), against
       100 ns.
   * - DR22
     - A fast window timed from ``en`` closes before late light arrives, leaving the zeros up to
       2.8 uA below 0 V; the same for a soft burst after a loud one and for power-on with ``en``
       high.
     - blocks 0 V decisions
     - No timer: the error sets the speed. Two dead-zone pairs push the integrator once the
       filtered error passes about 4 mV. Reset while ``en`` or ``good`` is low.
     - ``rx`` with the light at ``en`` + 1 ns and + 60 ns: no wrong bit at 0 V at any corner.
       Bursts (``doc/bursts.md``), 200 and 20 uA in either order with ``en`` low 0, 1 and 20 ns:
       114 to 126 wrong at ff_cold in five of six pairs, where the loop limit-cycles on the loud
       burst, and 7 at ss_cold for 20 then 200 uA after 20 ns, none at tt, ss_hot and ff_hot
       (pending). ``make startup-mean`` (``doc/startup_mean.md``): within 482 ns over 30 samples at
       tt, ss_cold and ff_hot; one run stopped by ngspice is listed there.
   * - DR23
     - An abrupt end of a fast window freezes an error that depends on the pattern.
     - risks the eye about 0 V
     - The rate steps down with the error on one capacitor per side, with a zero resistor in
       series, and nothing switches.
     - ``make phases`` (``doc/phases.md``), the PRBS start over 16 bits at five corners: no wrong
       bit at 0 V anywhere; the eye about 0 V is 39.1 to 40.1 % at ss_hot (pending) and 74 % or
       more elsewhere. The worst start, 15, is the ``rx`` default.
   * - DR24
     - The bench's copy of the limiting stage has about 6 to 7 mV of offset sigma, three to four
       times the loop's 1 uA budget, so a row at the macro's output does not guarantee the next
       stage's decision.
     - the next stage's own offset
     - The rows judge ``outp - outn``; the limiting stage's offset is its own, and a later
       limiting chain can close the loop through ``sp`` and ``sn``, ports of
       ``durmast_tia_open``.
     - ``residual`` prints the offset at the copy's drains (``la_offset_mv``) beside the
       macro's; see the datasheet's offset table. Residual at the macro's output, 30 samples:
       1.40 (tt) to 1.90 uA (ff_hot) at worst (pending).
   * - DR25
     - A 150 uA steering tail leaves saturation at ff_hot above about 87 uA a side and needs 1.0
       to 1.14 V of gate at ss_cold; its common current lifts both TIA outputs.
     - blocks the correction range
     - Two sinks, one a side (4 um by 0.5 um), the smaller held by the integrator's common mode
       at a replica's current.
     - Operating points with 10 and 100 uA of mean at ff_hot and ss_cold (schematic, scratch
       runs, ``doc/design_notes.md``): both sinks saturated with at least 0.28 V to spare, the
       main sink at 99 to 102 uA with 100 uA of mean. Noise: signoff run 0.515 to 0.795 uA,
       against 0.52 to 0.79 uA before the loop. Output common mode over 30 samples: see
       ``output_cm_mismatch``.
   * - DR26
     - A window timer reset by an RC of about 1 ns is emptied only to 37 % by a 1 ns ``en`` gap,
       so the next window is short and freezes about 30 mV.
     - brings DR6 back for short gaps
     - No timer; the reset holds both integrator nodes at ``vss`` while ``en`` is low.
     - ``make bursts`` (``doc/bursts.md``) with gaps of 0.5, 1, 1.5, 2 and 3 ns at five corners:
       12 to 69 ns, within 100 ns; the longest of all gaps and pulses is 90 ns after a 1 us gap at
       ss_hot, now the ``burst`` default.
   * - DR27
     - The fast path is a dead-zone relay: a 72-bit run re-triggers it, it hands over 7 to 8 mV from
       centre at ss_hot, and it leaks at 1.32 V.
     - blocks eye_at_zero, long_runs, high_pass_corner
     - Linear rates chosen by held states, no relay in the loop (second revision).
     - Open in the product, whose rows stay in ``signoff/pending``. The second revision
       (``doc/design_notes.md``) holds its states by timers; scratch runs of its offset-loop
       testbench give 55 to 83 deg in every state at 10 uA, and its runs testbench no wrong bit at tt.
   * - DR28
     - The sinks' transconductance follows the mean, fourfold from 10 to 100 uA, and the loop
       limit-cycles at ff_cold with 100 uA.
     - blocks burst_pair
     - Correction in the current domain through 1:2 mirrors (second revision).
     - Open in the product. The second revision's scratch runs: slow state 58 to 59 deg at ff_cold
       with 0, 10 and 100 uA of mean.
   * - DR29
     - Residual over 30 samples 1.40 to 1.90 uA; integrator dc gain 13 to 31.
     - blocks residual_offset_mismatch
     - True integrators, output-side devices in strong inversion.
     - Open. The second revision reaches a dc gain of 34680 at tt, but 1.71 uA at worst over 30
       samples at tt (scratch run of the residual testbench).
   * - DR30
     - The reset pulls only the sink gates, so short gaps leave part of the capacitors' charge.
     - the wake row's margin
     - Every state capacitor reset on itself within a 0.5 ns gap.
     - Open in the product. The second revision shorts each integrating capacitor and empties every
       timer; its gap runs were not made.
   * - DR31
     - The loop's rows were judged with no photocurrent.
     - the rows hide the failing states
     - Testbenches with 0, 10 and 100 uA of mean.
     - Written for the second revision (its history, ``doc/design_notes.md``); the product's
       testbenches are unchanged until that block replaces the first.
   * - DR32
     - The loop took the locked rows' margins: bandwidth at ss_hot 3.07 GHz, against 3.30 GHz
       before the sinks and 3.21 GHz with the sinks alone.
     - risks bandwidth at the crossings
     - The second revision's sense loads ``outp`` and ``outn`` with at most about 0.5 fF a side,
       wires included, for at least 3.2 GHz at ss_hot.
     - Scratch runs of ``ac`` at ss_hot on the drawn core, one change each
       (``doc/design_notes.md``): the first block's four 50 kohm rppd sense resistors, 4.7 fF
       each at the output end, cost 119 MHz and its 2 fF sense wires 26 MHz; the sinks and the
       loop's gate side less than 4 MHz. With the second revision's mirror diodes drawn (a scratch
       drawing, not the product) the core gives 3.207 GHz with no loop.

   * - DR33
     - The datasheet named the CI machine's folder, and ``make setup`` installed into the
       distribution's Python, which refuses it.
     - a newcomer's first command fails
     - The datasheet names its run by commit and verdict; ``make setup`` makes ``build/venv``.
     - ``tests/test_datasheet.py`` refuses a machine path in the output; ``.ci/run`` installs
       python3-venv and runs ``make test`` through the project's environment.
   * - DR34
     - A start detect referred to 0 V never fires on silicon, and a swing detect misses a soft
       burst after a loud one with ``en`` held.
     - blocks late light and the no-gap pair
     - Fire when the output stays past +x and not past -x for longer than T.
     - Open in the product. The second revision's detect trips near 8 mV after about 25 ns; its
       rx scratch run at tt still has 20 wrong bits with the light at ``en`` + 300 ns.
   * - DR35
     - With 100 uA of mean the residual is (mean + offset) / A, and a fast reset switch leaks in
       proportion to C.
     - blocks the residual at 100 uA
     - A dc gain of at least 1200, leakage of at most 1 nA on the integrator node.
     - Open in the product. The second revision's virtual nodes see only the Miller amplifiers'
       offset across their reset switches; 0.002 uA at 100 uA at tt (scratch run).
   * - DR36
     - A resistor into the mirror diode still follows the mean, and an emptied capacitor waits
       below conduction.
     - blocks stability at 100 uA and the wake row
     - A local amplifier forces V across R; a pedestal in each diode.
     - Open in the product; built in the second revision (``doc/design_notes.md``).
   * - DR37
     - The correction chain's noise and supply reach the input times N/R.
     - risks noise and supply rejection
     - An RC at the V-to-I input, at most 0.2 mV for 10 mV of ripple.
     - Open. The second revision shows 7.6 mV across its V-to-I resistors near 100 MHz and misses
       the locked supply rejection over 30 samples (0.644 uA at tt), the main reason it is not the
       product yet.
   * - DR38
     - An overload far beyond the loudest burst charges the integrator to a rail; recovery takes
       about 400 ns.
     - risks any burst after an overload
     - The integrator's swing bounded to the correction range.
     - Open in the product. The second revision stops its outputs near a PMOS threshold above the
       zero level; its overload testbench was not brought to a figure.
   * - DR39
     - The hold current, and the offset loop's margin and supply ripple without light, were
       stated for more conditions than measured.
     - misleads users
     - The README and datasheet name each figure's conditions.
     - Documents only, no new run.
