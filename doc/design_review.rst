Design review findings
======================

The project architecture went through one design review before any design work
started, and further rounds when the disabled state and the layout of the gain devices
changed (second round), after the sizing pick (third round) and when the leak bench,
the Monte Carlo method and the next release were planned (fourth round), and when the
transient benches were fitted into CI's time (fifth round). The table below lists the
findings DR1 to DR28 with the fix now in the architecture and the test or run that
covers each one. A row marked open names the part of the architecture
whose build will cover it. Later work that changes the architecture gets the same
review and adds its findings here as new rows.

.. list-table::
   :header-rows: 1
   :widths: 8 9 34 29 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - CI cannot finish within 60 minutes on two cores. The driver's signoff run
       starts about 108 ngspice processes and its faults about 130 more, each with
       4.5 s of model loading, and a datasheet run in CI would add about 200.
     - CI builds, runs both signoff runs whole and the tests, and nothing else. The
       datasheet, ``mc300``, the crossings and the model comparison run outside CI,
       and the noise and supply-step stretch rows run at tt only. Every stage prints
       its time.
     - The stage-time table in the CI time budget (``doc/ci_budget.md``), measured by
       running ``.ci/run`` under ``taskset -c 0,1`` on two cores.
   * - DR2
     - high
     - The Monte Carlo loses process variation. signoff appends the kit's
       ``.param MC_PR_SWITCH=0`` after the deck, ngspice draws every ``agauss``
       parameter anew per device, and the kit's process sigmas for Vth and tox are
       zero. Forty samples of mismatch alone would pass ``gain_mc``.
     - ``benches/process_draw.spice`` is generated from the kit's files and redefines
       every process parameter under our own names as one draw per run.
     - Covered. The process draw is a signoff ``command`` bench
       (``benches/mc.tcl``) that writes each sample's own copies of the kit's
       parameter files, with every term of ``benches/process.list`` set to a value
       drawn from the sample's seed (``doc/montecarlo.md``). The list is generated
       by ``benches/process_list.tcl``, so the file named in the fix is not used.
       ``tests/driver_mc.tcl`` runs two of each device (nfet, pfet, res_high_po,
       MIM) in one deck: ``process_equal_within_sample`` finds them equal with
       mismatch off and different between seeds, and ``mismatch_differs`` finds
       them different with mismatch on. The 40-sample ``gain_mc`` row runs on it in
       ``signoff run signoff/txdriver.toml``.
   * - DR3
     - high
     - ``enable_settle`` cannot fail for a weak or dead switch. Because settling is
       measured against the final value of the same run, a switch that never turns
       on (the failure seen in the thesis) settles in zero time.
     - The enable bench prints no figure unless the final gain meets the gain row.
       The sizing study predicts ``weak_switch``, and a predicted miss is listed.
     - Covered by ``tests/driver_enable.tcl``: the cases
       ``switch_tied_low_ss_rc_high`` and ``switch_tied_low_ss`` tie the series
       switches' gates low in a copy of the schematic's netlist, the final gain is
       -20 dB and no figure is printed. The stand-in cases ``standin_gain_above_7db`` and
       ``standin_gain_below_7db`` put the final gain just either side of the row. The fault
       entry ``weak_switch_enable`` in ``signoff/txdriver.toml`` is caught on the
       extraction, where the weak switch leaves 6.30 and 6.01 dB at ss and
       ``ss_rc_high`` and the bench prints no figure (``doc/txdriver.md``). On the
       schematic the same fault still gives 8.02 and 7.71 dB, so the catch rests on
       the layout loss.
   * - DR4
     - high
     - ``halved_nfet`` may pass ``spec:gain``. With the mirror bias the stage
       current is set by Rref, and halving the nfet costs only about 1.4 dB, which
       lies inside a 2 dB margin.
     - The sizing study computes the gain with a halved nfet at every point. If no
       row catches it, its gain entry is listed as a miss and the LVS entry still
       gates. The design is not weakened to catch it.
     - Covered by the fault table of the sizing study (``doc/sizing.md``) and now
       by the driver's sign-off run. On the pick, ``halved_nfet`` gave a predicted
       worst gain of 8.39 dB. On the extracted driver the fault's ``spec:gain``
       entry in ``signoff/txdriver.toml`` gives 7.59 dB at worst (``ss_rc_high``,
       85 C, 1.62 V), above the 7 dB row, so it is a listed miss in
       ``signoff/pending`` (``txdriver:faults:halved_nfet_gain``). Its ``lvs``
       entry is caught, on the nfet's width (``doc/txdriver.md``).
   * - DR5
     - high
     - Nothing holds the finger count against the generated netlist. A netlister
       that writes nf=1 for an 8-finger device at the right total W passes
       signoff's LVS, which merges fingers, and also passes a check against the
       parameter file, which is the same source as the layout.
     - The finger check compares the finger count in Magic's extraction with the
       generated SPICE, and for the driver also with the xschem netlist.
     - Covered. ``prims/finger_check.tcl`` extracts every variant in Magic and
       compares each device's fingers and finger width with the generated netlist.
       In ``tests/checks.tcl``, run by ``make test``, a copy of
       ``pd_switch_default`` with nf=4 at W=16 fails naming XM1, and so does
       ``inv_cc_default`` with nf halved on XMNA only. For the driver it extracts
       the hierarchical layout flat and compares it with the xschem netlist
       (``tests/driver_checks.tcl``): a netlist with nf=10 on XMNA at equal W fails,
       one with a series switch removed fails, and a layout whose gain stage has
       16 fingers of 2.5 um fails. Because signoff's LVS does not compare
       resistor bodies, the check also compares the W and L of every other device
       one for one: a netlist with one feedback resistor segment 5 um long, or a
       coupling capacitor 20 um wide, fails (``tests/driver_checks.tcl``, and
       ``tests/checks.tcl`` for ``res_fb_default`` and ``cap_mim_default``).
   * - DR6
     - medium
     - The CACE datasheet holds its own copy of the limits and conditions. A
       datasheet written from an older plan could keep five corners and still fail
       nothing.
     - A test compares every datasheet row with the locked limits.
     - Covered by ``tests/datasheet.tcl``, run by ``make test``. The check
       ``cace/datasheet.tcl`` reads ``cace/txdriver.yaml`` with tcllib's ``yaml``
       and the limits with ``sizing/limits.tcl``, the reader that
       ``sizing/corners.tcl`` also uses, and compares every row's name, figure,
       bound, unit, corners, temperatures, supplies, samples and statistic. Edited copies fail on a bound moved by one double up or down
       (gain and off current), a corner left out of gain or added to the supply
       current, a temperature left out or added, a supply left out, a unit
       changed, a row missing or added on either side, 39 samples for 40, the
       statistic's script removed, a stretch row given a bound and a renamed
       figure. A garbled file (``tests/cases/datasheet_garbled.yaml``) and a
       missing one stop the check with exit 2. tcllib keeps the last of two
       equal keys, so a doubled key whose last copy is right passes, as it
       would in CACE.
   * - DR7
     - medium
     - The sizing study and the runner model five corners while the lock holds
       seven, and the kit's ``.lib`` sections cannot pair ss transistors with high
       passives.
     - The study and the runner build every corner from the kit's continuous
       parameter files, as signoff does, and take the corner list from the lock.
     - Covered. The sizing study reads the corners of
       ``signoff/txdriver.limits.toml`` and builds each from the kit's continuous
       files as signoff does. The test ``corner_against_signoff`` runs the sizing
       pick at ss and ``ss_rc_high`` both ways (see DR19).
   * - DR8
     - medium
     - No step runs the shortest benches at the crossings of the ranges, for
       example sf and fs against each passive corner, or high R with low C.
     - ``make crossings`` runs outside CI before the corners count as closed. A miss
       becomes a row or a listed item.
     - Covered by ``make crossings`` and ``doc/crossings.md``. The runner runs
       the gain row's ac bench at 32 crossings (ss, sf, fs and ff with every
       pairing of high and low resistors and capacitors, -40 and 85 C, 1.62 V)
       and the start-up row's enable bench at the 16 with high resistors, on
       signoff's rc extraction. No crossing misses a row. The worst are
       8.64 dB at ss with high resistors and low capacitors and 82.1 ns at sf
       with both high, each a little beyond the locked corners.
   * - DR9
     - high
     - The first issue could not pass DRC. Device primitives without taps break
       Magic's latch-up rules, and a pfet body pin has no metal.
     - Every device primitive draws its own tap strip (p-tap beside nfets, n-tap
       beside pfets) and puts its body pin on metal.
     - Covered. ``pd_switch``, ``inv_cc``, ``mirror`` and ``res_fb`` draw their
       tap strips and have their body pins on metal 1, ``cap_mim`` has no
       diffusion, and the guard rings are tap with their pin on metal 1.
       ``signoff run signoff/prims.toml``, run by ``make test`` in CI, passes DRC
       (Magic's full rules and the kit's KLayout deck) on all 40 variants of the
       seven primitives.
   * - DR10
     - medium
     - With one deck per point the sizing study needs about 1,575 decks at 4.5 s of
       model loading each and cannot fit in three hours.
     - One ngspice process runs each PVT point with all candidates side by side.
       Transients and Monte Carlo run on the finalists only.
     - Covered. The study runs one deck per PVT point with all 164 candidates side
       by side, 63 decks in all, and transients for four finalists only. The whole
       of ``make sizing`` took 2 min 38 s on eight cores (``doc/sizing.md``).
   * - DR11
     - medium
     - Transients keep every vector. A 1 us enable run on an extracted netlist takes
       about 2 GB, and eight of them in parallel exceed 24 GiB.
     - Every transient bench saves only the vectors it measures and writes no
       rawfile. The runner does not run beside signoff.
     - Covered. One enable run on the extraction at ``ss_rc_high``, 1.62 V, -40 C
       takes 85 s of one core and 105 MB at its peak, measured with
       ``/usr/bin/time -v`` on a copy of signoff's run folder (``doc/txdriver.md``).
       Every transient bench (``tran``, ``enable``, ``step``) saves only ``in`` and
       ``out`` and writes no rawfile.
   * - DR12
     - medium
     - A high-ohmic bias resistor on the pfet gate breaks the 100 ns start-up. With
       100 k and about 1 pF the time constant is about 110 ns.
     - The bias resistor stays near 10 k or below. The pick checks
       ``enable_settle`` at ss and ``ss_rc_high``, 1.62 V and -40 C.
     - Covered. The pick keeps 10 k feedback and 12.5 k bias resistors with 1 pF
       coupling capacitors, and its start-up figure is 75.0 ns at worst over ss
       and ``ss_rc_high``, 1.62 V, -40 C (``doc/sizing.md``). The enable row in
       ``signoff run signoff/txdriver.toml`` gives 80.7 ns on the extracted driver
       at ``ss_rc_high``, and ``rb_segments_6.6um`` in ``tests/driver_enable.tcl``
       shows that an Rb 1.46 times larger already fails the row.
   * - DR13
     - medium
     - No run varies Rref. The locked corners had typical passives and the kit's
       Monte Carlo gives res_high_po no spread, while the high-resistance corner
       lowers the bias current by about 14 %.
     - Rref now varies in the locked corners ``ss_rc_high`` and ``ff_rc_low``, in
       the crossings, and in the process draw, which carries resistor and
       capacitor sigmas where the kit gives them.
     - Covered by the gain row of ``signoff run signoff/txdriver.toml``, run in CI,
       whose worst point on the extracted driver is at ``ss_rc_high`` (8.73 dB at
       1.62 V and -40 C), and by ``corner_against_signoff`` (DR19). The loss
       breakdown (``make loss``) shows that Rref's resistance sets 3.8 % of the
       stage current there (``doc/txdriver.md``). The process draw spreads the
       res_high_po sheet resistance by the kit's 3.5 % in every Monte Carlo sample,
       which ``spread_over_40_seeds`` in ``tests/driver_mc.tcl`` checks on the
       simulated resistor.
   * - DR14
     - high
     - With ``en`` low nothing holds ``out``, the PA input or the gain nfet's gate.
       A pull-down on ``out`` puts the whole supply across the 80 um gain pfet,
       whose leakage at ff and 85 C is 2.03 uA at 1.8 V and 2.73 uA at 1.98 V,
       over the off-current limit.
     - A 1 um ``pd_switch`` pfet gated by ``en`` holds ``out`` at VDD. The enable
       bench starts from the settled disabled state, and the leak bench prints
       ``vout_drop_v`` (the supply minus ``out``, renamed from ``vout_off_v`` in
       the third round) as a row of our own.
     - Covered. The hold pfet (instance ``hold``, cell ``pd_switch_hold``, 1 um) is
       in the schematic ``xschem/txdriver.sch`` and in the layout, and the driver's
       LVS matches it. In ``signoff run signoff/txdriver.toml`` the off-current row
       holds at ff and ``ff_rc_low``, 85 C, with 3.85 nA at worst, and the own rows
       ``vout_drop`` and ``vout_drop_cold`` hold ``out`` within 12.3 uV of the supply.
       The enable bench starts from the settled disabled state and prints no
       figure unless ``out`` is within 0.1 V of the supply before the edge, which
       the case ``no_hold_gives_no_figure`` of ``tests/driver_enable.tcl`` checks
       (``doc/txdriver.md``).

       The second review's case 1 raised the same failure and suggested a
       ``pd_switch`` nfet from ``out`` to vss. The hold pfet replaces it, because
       a pull-down fails the off-current row through the gain pfet's leakage. The
       case's other point, the time for the nfet gate to move to its bias, is
       bounded by the start-up time constants of about 23 ns or less.
   * - DR15
     - high
     - The first switch generator's gate bus is local interconnect fed from one
       end. A 20-finger gain device has 209 ohm (nfet) and 226 ohm (pfet) of gate
       resistance at 1.4 GHz against 29 and 48 ohm from the kit's generator, and
       the inverter loses 0.7 dB of its 2.1 dB layout loss there.
     - Every device generator straps its gate bus on metal 1 with mcon along its
       whole length, through one shared procedure (``draw::gate_strap``). The
       sizing study carries a measured layout allowance.
     - Covered by the ``gate`` bench and its two rows of our own in
       ``signoff/prims.toml``, run in CI: the real part of the gate impedance at
       1.4 GHz of ``pd_switch_gain`` (nfet 2 um x 20) and ``pd_switch_pgain``
       (pfet 4 um x 20) must be at most 30 and 50 ohm at every corner. Both
       generators draw their gates with ``draw::gate_strap``. At tt the nfet went
       from 209.4 to 27.9 ohm and the pfet from 225.6 to 44.0 ohm
       (``doc/pd_switch.md``), and the ``inv_cc`` default loses 1.6 dB from
       schematic to extraction (``doc/inv_cc.md``). The sizing study's layout
       allowance gives 13.65 dB for inverter A of the ``inv_cc`` default at tt,
       against 13.78 dB extracted, which the test
       ``allowance_against_extraction`` holds to 0.5 dB.

       Measured on the driver: at the gain row's worst point (``ss_rc_high``,
       1.62 V, -40 C) shorting the gate wiring of the extracted driver recovers
       only 0.06 dB of its 1.60 dB layout loss (``make loss``,
       ``doc/txdriver.md``). The same breakdown showed that the first allowance
       left out the gate wiring capacitance and the resistor heads, and it was
       corrected. With the corrected allowance the sizing pick no longer meets
       the study's 9 dB gain target, which ``signoff/pending`` lists
       (``own:sizing_pick``).
   * - DR16
     - high
     - ``off_current`` fails on a correct design. A disabled driver leaks 0.2 to
       3 nA, so the printed 0.0002 to 0.003 uA lies in the window where signoff
       fails a figure that seems to lack its unit's prefix.
     - The leak bench lists ``idd_off_ua`` in ``as_printed`` if the extracted
       worst figure falls in that window, and one off-current point is compared
       with a separate simulation of the leakage paths.
     - Covered. The extracted worst figure is 3.85 nA at ff, 85 C, 1.98 V, which
       signoff accepted as printed, so ``idd_off_ua`` is not listed in
       ``as_printed`` (``doc/txdriver.md``). ``tests/driver_leak.tcl`` compares that
       point with a deck of the leakage paths, each device alone at the bench's
       node levels (ratio 1.17 into vss and 1.03 from vdd, within 1.5), and with
       one switch finger by hand (ratio 1.09). The sizing study's 3.3 nA is right:
       the 80 um series switches leak 3.04 nA of it at 85 C with their drain at
       1.65 V, and the "15 times the kit's device leakage" compared against the
       same switches at 27 C.
   * - DR17
     - medium
     - A multi-finger device written as total W with nf is binned by its total W
       unless ngspice runs in the kit's ``hsa`` mode. At ss and -40 C a 40 um nfet
       of 20 fingers then carries 298 uA against 248 uA as twenty 2 um fingers,
       which makes a schematic about 1.3 dB optimistic.
     - Every path of ours that starts ngspice sets ``ngbehavior=hsa``.
     - Covered by the binning cases of ``tests/sizing_infra.tcl``, run by
       ``make test``. One procedure (``pool::spiceinit``) writes the
       ``.spiceinit`` of both the pool (``runner/pool.tcl``) and the harness's ``bench_on``, and
       the deck ``tests/cases/binning.sp`` runs a 40 um nfet of 20 fingers beside
       one 2 um finger at ss, 1.62 V, -40 C on each path. Both fets must be in
       one model bin, and the wide one must carry 20 times the finger's current
       within 10 %. On both paths they share ``nshort_model.32`` at a ratio of
       1.076 (the wide fet's Vth is 6.6 mV lower in the same bin). A copy of the
       pool with the ``hsa`` line removed (``tests/cases/pool_without_hsa.patch``)
       puts the wide fet in ``nshort_model.8`` and fails. signoff sets the mode
       itself. The loss breakdown (``driver/loss.tcl``) runs its decks through the
       same pool, and ``tests/driver_loss.tcl`` checks that each of its run
       folders holds the pool's ``.spiceinit``. The two independent checks
       (``driver/checks.tcl``) run their decks through the same pool, and
       ``checks_bin_per_finger`` in ``tests/driver_compare.tcl`` runs the binning
       deck there and finds the same bin and ratio. CACE's ngspice runs read
       ``cace/spiceinit``, which the datasheet names for every ngspice
       parameter and CACE copies as ``.spiceinit`` into each run folder.
       ``tests/cace.tcl`` runs the binning deck in a copy of that folder from
       CI's CACE run, with an empty HOME, and finds the same bin. The same
       folder with the ``hsa`` line removed fails. The runner
       (``runner/run.tcl``) runs every testbench through the same pool, and
       ``tests/runner.tcl`` runs the binning deck with the ``.spiceinit`` of one
       of its run folders and finds the same bin.
   * - DR18
     - high
     - A process draw written as a file of ``.param`` lines acts as mismatch,
       because ngspice redraws a top-level ``agauss`` parameter at every
       reference. The kit also writes the res_high_po sheet resistance, the MIM
       density and the junction terms as ``GAUSS(0, r, 1)``, which is always zero,
       keeps the Vth process sigmas in a commented block, and cannot move oxide
       thickness.
     - Each process parameter is drawn once per sample, ``GAUSS(0, r, 1)`` is read
       as r times the nominal, the Vth sigmas come from the commented block, and
       the report says that oxide is not varied.
     - Covered by ``tests/driver_mc.tcl``. ``spread_over_40_seeds`` checks the
       sample sigma of every term of the kit's files over 40 seeds against the
       kit's figure within 35 %, and the spread of the simulated res_high_po and
       MIM devices against 3.5 and 2.7 %. The ``left_out_*`` cases drop the
       res_high_po sheet resistance, the MIM density and both Vth terms from the
       list in turn, and each sample then fails, and
       ``spread_check_sees_a_constant`` shows that the sigma check fails on a term
       left at its nominal. ``benches/process.list`` says that oxide thickness is
       not varied, and ``doc/montecarlo.md`` repeats it.
   * - DR19
     - high
     - The check that the study builds corners as signoff does cannot fail. It ran
       on the self-biased inverter, which draws no DC current through its resistor,
       so typical against high passives moves its gain by 0.07 dB, while the
       pick's own current moves 9.5 % at ss, 1.62 V and -40 C.
     - The comparison runs on the pick with the kit's res_high_po and
       cap_mim_m3_1, and requires its current at ``ss_rc_high`` to differ from
       plain ss by more than the comparison's tolerance.
     - Covered by ``corner_against_signoff`` in ``tests/sizing_study.tcl``, run
       by ``make test``. It runs the pick from ``sizing/pick.tcl`` at ss and
       ``ss_rc_high``, 1.62 V and -40 C, once on the study's headers and once by
       ``signoff sim`` on the locked corners (``tests/cases/sizing_pick.toml``).
       The two sides must agree within 1 % of current and 0.1 dB of gain, and on
       each side the current at ``ss_rc_high`` must differ from ss by more than
       1 %. At 6509bc3 both sides gave 0.4711 mA and 9.70 dB at ss and 0.4273 mA
       and 9.25 dB at ``ss_rc_high``, 9.3 % apart. A copy of the corner builder
       that keeps the typical passives (``tests/cases/corners_typical_passives.patch``)
       must fail, and does, on the current at ``ss_rc_high``.
   * - DR20
     - high
     - The third round's process draw fails. ``alterparam`` stops with "parameter
       not found" on every kit term written as a nominal plus an MC tail, signoff
       voids the run on that line, and a later ``.param`` does not override the
       kit's line.
     - The draw is made per sample from the seed, either by a signoff ``command``
       bench that writes the sample's own copies of the kit's parameter files, or
       by ``alterparam`` for the Vth terms and ``alter`` on each res_high_po and
       MIM instance. The two-device test fails on any error or warning line.
     - Covered. The ``command`` bench was chosen, because it can reach every term
       as the kit writes it, where ``alter`` would need the instance names of the
       extraction. ``warning_fails_the_sample`` and ``error_fails_the_sample`` in
       ``tests/driver_mc.tcl`` show that a warning or error line in the sample's
       ngspice log fails it, and the ``gain_mc`` row of
       ``signoff run signoff/txdriver.toml`` runs on the bench
       (``doc/montecarlo.md``).
   * - DR21
     - high
     - The next release's attenuator had no defined impedance. Between a VGA with
       540 to 1070 ohm of output resistance and the driver's input of about
       680 - j685 ohm, a 50 ohm attenuator gives 18 to 32 dB for settings of 6 to
       18 dB.
     - The attenuator works at the chain's impedance of several hundred ohms, and
       its rows are judged on a chain bench of the extracted VGA, attenuator and
       driver at the seven corners.
     - open: the chain bench, when the attenuator is built (Next release)
   * - DR22
     - high
     - Three binary-weighted VGA segments cannot make equal 2 dB steps (0.98 dB of
       step error at best), and an open-loop stage has no absolute gain reference.
     - Seven thermometer segments decoded from three bits. Step rows bound each
       step and a separate row bounds the least gain.
     - open: the VGA's step rows, when it is built (Next release)
   * - DR23
     - medium
     - The own ``vout_drop_v`` row cannot fail where it was planned. Without the
       hold pfet, leakage at ff and 85 C keeps ``out`` 3 to 4 mV under the supply,
       while at -40 C it drops by 0.5 to 1.1 V.
     - The row also holds at -40 C at tt and ss, 1.62 and 1.98 V, and an own
       planted fault ``no_hold`` removes the hold pfet.
     - Covered by the own rows ``vout_drop`` and ``vout_drop_cold`` in
       ``signoff/txdriver.toml`` and the fault entry ``no_hold``, which removes the
       hold pfet from schematic and layout and is caught by ``vout_drop_cold``.
       Without the hold the extracted driver's ``out`` drops by 1.11 to 1.39 V at
       the cold points and by 3.8 to 5.0 mV at ff, 85 C, which is larger than the
       0.5 to 1.1 V that the review saw (``doc/txdriver.md``).
   * - DR24
     - medium
     - ``as_printed`` on ``idd_off_ua`` also turns off signoff's check of a figure
       met by its sign alone, so a bench printing -5 uA would meet "at most 2".
     - ``as_printed`` is used only if the extracted worst figure falls in the
       window, an own row then holds ``idd_off_ua`` at least 0, and the one-point
       comparison is signed, with a sign-flipped case that must fail.
     - Covered. ``as_printed`` is not used, because the extracted worst figure lies
       outside the window, so signoff's sign check stays on and no sign row is
       needed. The one-point comparison in ``tests/driver_leak.tcl`` is signed: a
       copy of the bench's figure with its sign flipped fails, as do zero and
       negative figures on either side and ratios just past 1.5 in both
       directions.
   * - DR25
     - medium
     - KLU stops the noise bench. With ``.option klu`` the noise analysis prints
       "Noise simulation is not (yet) supported with 'option KLU'" and no figure,
       and signoff voids a run with an error line.
     - The noise deck sets ``option sparse`` before ``noise``.
     - Covered by ``tests/driver_step_noise.tcl``: ``noise_drawn_under_klu`` runs
       the deck under the configuration's options and gets its figure, and
       ``noise_needs_sparse`` shows that a copy without the line fails with the
       KLU message. The extraction gives 6.79 nV/rtHz at tt (``doc/txdriver.md``).
   * - DR26
     - medium
     - A 0.3 dB acceptance between the enable run's final value and the ac gain
       eases the row. A schematic with Rb 2.15 times larger ends a 200 ns run
       0.111 dB under the ac gain and reports 99.2 ns, against 100.6 ns settled.
     - Accept at most 0.1 dB, stop 300 ns or more after the edge, and measure
       against a window of 1 dB less the gap.
     - Covered by ``tests/driver_enable.tcl``: ``cut_short_120ns`` prints no figure
       (0.41 dB short of the ac gain) and ``cut_short_200ns`` the same time as the
       full run, ``rb_segments_6.6um`` settles in 102.1 ns and fails the row, and
       the stand-in cases ``standin_gap_*`` put the gap just inside and just past 0.1 dB in
       both signs.
   * - DR27
     - medium
     - The enable bench was defined twice, against the output amplitude after 1 us
       and against the last 50 ns of a short run. The first would take about half
       of CI's core time.
     - One definition: the per-period gain over a run of 300 ns or more after the
       edge.
     - Covered by ``benches/enable.sp`` and its time per point in the CI time
       budget (``doc/ci_budget.md``).
   * - DR28
     - low
     - The acceptance fails a good design unless the tone and the reference are
       fixed. The settled tone gain sits 0.037, 0.13 and 0.40 dB under the ac gain
       for 10, 50 and 100 mV at the source, and dividing by the source moves the
       gain by about 0.25 dB.
     - A 10 mV tone at the source, and the per-period gain against the fundamental
       at the ``in`` pin.
     - Covered by ``benches/enable.sp``: on the extraction the settled run sits
       0.032 and 0.033 dB under the ac gain at ss and ``ss_rc_high``
       (``doc/txdriver.md``). The check of the ac gain against a transient tone
       (``driver/checks.tcl``) uses the same 10 mV tone and the ``in`` pin, and its
       tone sits 0.027 and 0.030 dB under the ac gain at tt and at the gain row's
       worst point.
