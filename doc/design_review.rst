Design review
=============

The architecture of the library and the rectifier was put through a design
review before any design work started, and again after each change of the
architecture. Each finding below gives the case that fails, its severity, the
fix that the architecture now contains, and the test or run that must cover
it. Findings keep the numbers of the design review. Findings 1 to 12 concern
the architecture as first written, and finding 12 comes from simulation on the
PDK models rather than from the review itself. Findings 13 to 16 come from the
review of the start-up change that finding 12 brought in. Findings 17 to 21
are the five cases of a second reading of the architecture and the
specification. The review found that each held for the architecture as it then
stood, which was changed to two modes set by the present level of VDD.
Findings 22 to 26 come from the review of that mode change. Findings 27 to 34
come from the review of the bench and CACE change, which gave every primitive
an xschem symbol, made every bench an xschem testbench, ran CACE datasheets in
CI and named the resistor's missing temperature coefficient. Findings 35 to 37
are faults found when the landed primitives were tried as a new user would
try them, with sizes between the sweep's points and on a machine of two
cores. Findings 38 to 40 were found while the testbenches, the symbols and
the CACE datasheet of the primitives were built, findings 41 to 43 while
the comparators were designed, and findings 44 to 46 while the bias was
designed. Findings 53 to 58 come from the review of the runaway change, which
followed probes of the whole doubler and made the comparators' feedback
resistors res_high_po. Findings 47 to 52, from the review of the bias, bench
and budget change before it, are entered with the repair of the bias loop
(issue 28), which brings their tests.

The figures of a finding are those of the review, worked by hand or simulated
on the PDK models, unless the status names a run of this project.
``studies/native_leakage.tcl`` is such a run. It takes operating points of
nfet_03v3_nvt at tt, ss_cold and ff_hot, and reproduces the native rows of the
device table of the architecture (0.636, 0.051 and 2.15 uA/um at W = 10 um,
Vgs = 0 and Vds = 1 V, against 0.64, 0.05 and 2.2 uA/um).

The status of findings 1 to 44 gives the state of main when each was entered,
that of findings 45 to 53 and 56 the state after the repair of the bias loop,
and that of findings 54, 55, 57 and 58 the state after the repair of the
runaway at the comparators' feedback node.
A test that is not written yet names the part of the work order that brings
it:

1. Library core: ``arotile::mos``, ``arotile::guard_ring``, the ΔV script,
   the primitive sweep, and CI with signoff.
2. Switch arrays with bulk ties, the isolated p-well and its ring type, with
   the ``switch`` bench (on-resistance of the reference arrays).
3. Mirrors, common-centroid pairs, MIM capacitor and xhigh_po resistor, with
   the ``matching`` bench.
4. Comparators COMP1 and COMP2 with the offset bench.
5. Bias circuit and the quiescent bench.
6. Rectifier schematic with the switches, the natives and the cross-coupled
   bulk switches, VNEG from a bench source, the conversion bench and the
   switch sizing study.
7. Start and run modes: the AWAKE detector, the VNEG keeper with its clamp,
   reservoir and bleeder, the MB2 gate drive, and the startup bench.
8. Restart and standby benches and the MS2 junction study.
9. Whole rectifier layout, extraction, the three faults and the guard ring
   check (``scripts/check_guard.tcl``).
10. CACE datasheets and corner crossings.
11. VOUT-good monitor with its load switch.

The xschem testbenches and symbols of the primitives, with their CACE
datasheet and corner crossings, are taken from part 10 ahead of part 4,
because the comparators, the bias and the rectifier bring their benches in
that form.

Every row that a finding adds to the project's own configuration stands in
``signoff/pending`` until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 26 24 16 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - 1
     - Native bypass devices leak
     - serious
     - MB1 returns to ground, so in reverse it sits at Vgs = 0 for about
       0.85 ms of every cycle. At ff_hot (2.2 uA/um) the 2 % budget of about
       0.8 nC allows 0.4 um, while a cold start at ss_cold needs several um.
       A 7 um device leaks about 13 nC, 16 times the limit. Two natives in
       series cut the leakage only about threefold.
     - Both bypass devices are turned off once the rectifier runs. Their
       isolated p-well body and the gate of MB1 go to VNEG, a negative bias
       that is 0 V in start mode and is pumped below ground in run mode
       (findings 17 and 18 set the modes). With the body at -1.5 V the
       leakage is 0.028 uA/um at ff, 85 C. A start-up and leakage study
       settles the scheme and the widths.
     - Bypass leakage bench at ff_hot. Startup bench at ss_cold with the
       chosen widths. reverse_charge Monte Carlo at ff_hot.
     - Not written yet. The startup bench comes with part 7 and the
       reverse_charge Monte Carlo on the extracted netlist with part 9.
   * - 2
     - Mismatch flips the built-in offset
     - serious
     - At the paper's sizes the offset spread is about 5 to 7 mV (4.7 mV and
       6.1 mV for 8 x 1 um NMOS and PMOS pairs), against a built-in offset of
       -8.1 mV and +6.6 mV at -40 C. About 3 and 8 of 40 samples change sign,
       and a sample at +3 mV with a 3 us delay gives about 8.6 % reverse
       charge.
     - The spread (sigma) is budgeted at a quarter of the built-in offset at
       -40 C, which is 2.0 mV for COMP1 and 1.65 mV for COMP2. Input and ratio
       devices are sized from the measured mismatch. The turn-off delay is
       budgeted at 3 us at ss_cold.
     - Offset bench with 40 samples at tt and at ss_cold, run before the
       conversion Monte Carlo. Stretch rows offset_n_3sigma and
       offset_p_3sigma.
     - In place for the comparators. The offset bench of
       ``signoff/rectifier.toml`` gives -10.87 mV and +6.77 mV of mean offset
       with spreads of 1.01 mV and 1.17 mV over 40 samples at tt after
       extraction (``.ci/run`` on a clean clone of 3f3922a), and -8.29 mV and
       +6.19 mV with 1.01 mV and 1.20 mV over 40 samples at ss_cold
       (``signoff sim signoff/rectifier.toml offset --corner ss_cold``, run
       once). No sample changes sign, and the stretch rows offset_n_3sigma
       and offset_p_3sigma are met at -7.83 mV and +3.25 mV. ``make agree``
       holds the means to ``scripts/delta_v.tcl`` (-10.42 mV and +8.48 mV at
       27 C) and the spreads to a hand calculation from the kit's mismatch
       constants (0.93 mV and 1.12 mV), each within a ratio of 0.7 to 1.4.
       The bias circuit, whose ratio mirrors add to the spread, is not built
       yet, and the conversion Monte Carlo comes with the rectifier.
       ``doc/comparators.md`` has the tables.
   * - 3
     - The quarter-width fault cannot fail PCE
     - serious
     - Cutting a 10 to 40 Ohm switch to a quarter of its width moves PCE only
       from about 94 % to 92 %. PCE falls below 75 % only when the full
       switch is about 320 Ohm. At that point VCE is already near 88 % and
       the inverted-ratio fault is no longer caught, because it is caught
       only below about 60 Ohm.
     - Switches are sized for 20 to 50 Ohm, with a written reason.
       switch_quarter_width is entered as required and listed in
       ``signoff/pending`` as a miss with the numbers of the sweep. A second
       fault entry holds it to a switch-drop goal. The design is not weakened
       to make the fault fail PCE.
     - Width sweep of the conversion bench at all corners. Both fault
       patches at the chosen size.
     - Not written yet. The sweep comes with part 6 and the fault patches
       with part 9.
   * - 4
     - PCE reading swamped by stored energy
     - serious
     - A stop at 0.5 % VOUT change per cycle lets CS exchange about 18 uW
       against a 72 uW load. For a true PCE of 94 %, a start at 1.80 V reads
       82 % and a start at 2.00 V reads 124 %.
     - PCE subtracts the change of energy stored in C1 and CS. The run stops
       at 0.02 % VOUT change per cycle.
     - Conversion bench started at 0.9 and at 1.05 of the steady VOUT, the
       two PCE readings within 0.5 point.
     - Not written yet, comes with part 6.
   * - 5
     - Three ports cannot separate path and supply currents
     - serious
     - Extraction renumbers the devices, so the currents of MS1 and MB1
       cannot be probed. A comparator and bias current of 1.3 uA over a cycle
       reads as 3.1 % reverse charge even with ideal switches, and the
       quiescent bench would count the leakage of MB2.
     - The ports are split. VOUT and PGND carry only the rectifying paths and
       VDD only the control current. They are joined outside the block, and
       through 0 V sources in the benches.
     - Conversion bench on ideal-diode stand-ins reads about 0 % reverse
       charge. The quiescent figure is the same with VS at 0.25, 0.5 and
       0.75 vdd.
     - Partly in place. The quiescent bench (``xschem/tb_quiescent.sch``)
       reads each VS point from its own supply. The figure is not the same
       at the three points, because the comparators' states decide which
       bias outputs conduct (COMP2's 6 units stop while its input device is
       off), so the check that VDD carries no path current comes with the
       conversion bench in part 6.
   * - 6
     - Quiescent allocation over 2 uA at ff_hot
     - serious
     - IR = eta VT ln 8 / R rises 1.19 times with VT and 1.35 times with the
       low, hot xhigh_po resistor, so 1.3 uA at tt becomes about 2.09 uA at
       ff_hot.
     - The current into VDD is budgeted at 1.15 uA at tt (bias 0.3 uA, each
       comparator 0.35 uA, and 0.15 uA for the keeper, the AWAKE detector
       and the MB2 gate resistor together), which is about 1.85 uA at
       ff_hot.
     - Quiescent bench at ff_hot.
     - Partly in place. The comparators and the bias draw 0.532, 0.372 and
       0.726 uA at tt, ss_cold and ff_hot after extraction (row quiescent,
       ``signoff run signoff/rectifier.toml`` on cb0a764), a rise of 1.36
       times from tt to ff_hot, and the tt figure is held to a hand
       calculation by ``scripts/quiescent_agree.tcl`` (0.473 uA by hand).
       The bias runs its core at about 62 nA instead of 150 nA. With the
       body's tc1 of -1.47e-3 applied the ff_hot figure is about 0.79 uA by
       hand (doc/bias.md). The bench is run with the whole start-up chain in
       part 7. In the combined kit that signoff
       uses, the body of res_xhigh_po takes no temperature coefficient in
       ngspice, because its coefficients sit on the ``.model`` card of a
       resistor whose value is an expression of its own voltage, and ngspice
       reads them only from the instance line. The simulated resistor
       moves by less than 0.02 % from -40 C to 85 C (``xres_w069_sq230`` at
       tt in ``studies/passives.tcl``). A bench at ff_hot therefore sees only
       the low resistor corner, about 1.18 times the current, not the 1.35
       times of this finding. The card's body tc1 is -2.47e-3 at the nominal
       sheet and the older ``libs.tech/ngspice`` library's -1.47e-3, which
       put the cell at 431.4 or 461.3 kOhm at 85 C against 500.6 kOhm
       simulated (same study). Part 5 must hold its figures at ff_hot and
       ss_cold with either coefficient applied.
   * - 7
     - Bias and comparators cannot wake below about 1.2 V at ss_cold
     - serious
     - The PMOS diode of the bias needs about 1.07 V of Vsg at -40 C, and M24
       and R add 0.16 V. A bias that starts below 1 V at every corner is
       therefore out of reach. With the comparators asleep up to 1.7 V, VCE
       would stall near 72 %.
     - The wake-up supply is budgeted per corner, with the values that
       finding 12 tightens. Natives and resistor-loaded stages are allowed
       where headroom requires them.
     - Startup bench at ss_cold. Wake-up sweep of VDD for the bias at each
       corner.
     - Partly in place. The comparators wake at 0.84 V (COMP1) and 0.96 V
       (COMP2) at ss_cold, 0.73 V and 0.79 V at tt and 0.64 V and 0.69 V at
       ff_hot after extraction, fed by the bias law from ideal sources
       (rows wake_n and wake_p of ``signoff/rectifier.toml``, ``.ci/run`` on
       a clean clone of 3f3922a). The bias holds IR within 10 % from 0.999,
       0.811 and 0.654 V at ss_cold, tt and ff_hot during a 40 ms supply
       ramp, and fed from it COMP1 switches correctly from 0.86, 0.58 and
       0.31 V and COMP2 from 0.92, 0.66 and 0.67 V (rows wake_ir of
       ``signoff/rectifier.toml`` and ``studies/bias_comparators.toml`` on
       cb0a764). No PMOS of the bias is diode-connected. The startup bench
       comes with part 7.
   * - 8
     - CI time does not close on 2 cores
     - serious
     - The rectifier needs about 300 transient runs, not 160 (120 for
       reverse_charge, 120 more under bias_ratio_inverted, 40 for the offset,
       and the rest for other rows and faults). At about 34 s a run this is
       20 minutes on 8 cores and about 80 minutes on 2.
     - A conversion run takes at most 10 s on the extracted netlist and
       starts near the periodic steady state. The run count is part of the
       budget. CI time is measured and reported at every landing and is not
       gated in seconds.
     - CI time with its run count in each closing note.
     - In place as reporting. No landing so far runs a transient, so the
       budget is not exercised yet.
   * - 9
     - Netlist lines wider than about 1 mm have no model
     - moderate
     - A pfet at w = 1200 um and nf = 12 fails with "could not find a valid
       modelname", while 1000 um simulates.
     - ``arotile::mos`` writes one device line per finger, and a finger is
       at most 100 um wide. This also keeps nfet_03v3_nvt, whose model bins
       end at 101 um per line, inside its range. Grouping fingers with nf
       is avoided because ngspice picks the bin by the width of the whole
       line and evaluates it at the width of one finger, and a 4 um
       pfet_g5v0d10v5 line with nf = 2 at L = 0.5 um stops on a negative
       Pclm (case ``pfet_one_line_4um_nf2`` of
       ``tests/sim_point.test.tcl``).
     - A 1200 um switch_array sweep point simulated at tt. In part 1,
       ``tests/library.test.tcl`` checks that a 1200 um device of 12
       fingers is written as 12 lines, and ``tests/sim_point.test.tcl``
       runs ``scripts/sim_point.tcl`` (ngspice at tt) on sweep points and on
       cases that expect one 1200 um line, one 150 um native line and one
       4 um pfet line with nf = 2 to fail. The fault
       ``fingers_on_one_line`` in ``signoff/primitives.toml`` shows that
       these tests catch a netlist that groups the fingers.
     - In place. The sweep holds each device type at 100 um fingers, and
       ``tests/sim_point.test.tcl`` simulates the 100 um nfet_03v3_nvt lines
       at tt, the widest finger that the generator draws, just under the
       101 um where the native's bins end. ``arotile::switch_array`` writes
       one line per column and refuses a column of more than 1000 um (100 um
       for nfet_03v3_nvt). Its 1200 um sweep point
       ``sw_n5v_w25_l050_nf24_c2`` is two lines of 600 um, and the case
       ``switch_1200um`` simulates it at tt (3.46 kOhm um against 3.6). The
       fault ``array_on_one_line`` writes the array as one line, which that
       case must catch.
   * - 10
     - Guard ring check finds arrays by width
     - moderate
     - Once the sizing study resizes a switch, a check that looks for a given
       width finds no array and passes.
     - ``scripts/check_guard.tcl`` finds arrays through their switch_array
       instances and fails when it finds fewer arrays than the design
       declares.
     - Check cases for no array found, one ring open, one ring missing and a
       ring of the wrong type.
     - Not written yet, comes with part 9.
   * - 11
     - Large switches are released by their own comparator
     - moderate
     - At 4 Ohm the peak drop is about 7 mV, below the 10.5 mV built-in
       offset. MS1 is then never held on, and the driver stages draw current
       that no budget allows for.
     - The switch sizing rule has a lower bound of 20 Ohm.
     - Width sweep of finding 3.
     - Not written yet, comes with part 6.
   * - 12
     - A passive start cannot reach 1.2 V
     - serious
     - At Vp = 0.8 V after 20 ms, with no load and 100 um native bypass
       devices at L = 0.9 um, VOUT reaches 1.15 V at ss_cold, 1.11 V at tt
       and 0.94 V at ff_hot. With the 50 kOhm load it reaches 1.05, 1.04 and
       0.89 V. A native MB1 with a grounded-gate MS2 does no better. The first
       wake-up budget of 1.4 V would leave the rectifier below 1.2 V.
     - The wake-up budget is 1.0 V at ss_cold, 0.95 V at tt and 0.8 V at
       ff_hot, and circuits without a PMOS diode from VDD are allowed. The
       cold_start row is measured with the load disconnected, as the VOUT-good
       monitor keeps it during start-up. The stretch row cold_start_loaded
       keeps the 50 kOhm case.
     - Wake-up sweep of VDD at each corner. Startup bench at every corner.
       cold_start_loaded measured.
     - Partly in place. The comparators' wake-up sweeps meet 1.0 V (COMP1)
       and 1.05 V (COMP2) at ss_cold, 0.95 V at tt and 0.8 V at ff_hot
       with the figures of finding 7, and every crossing of
       ``studies/comparator_crossings.toml`` stays at or below 1.00 V. The
       bias and the comparators fed from it meet the same budgets with the
       figures of finding 7, the bias at ss_cold by 1 mV. The corner
       crossings of the bias, the startup bench and cold_start_loaded come
       with parts 7 and 10.
   * - 13
     - Body bias alone cannot turn MB2 off
     - serious
     - MB2 stays diode-connected, so in reverse Vgs = 0. At ff_hot it leaks
       870, 17 and 12.4 pC per um a cycle with VNEG at 0, -1.4 and -1.5 V.
       Only 11 to 15 um then fit the bypass share of 0.19 nC, while 8 um
       never starts at ss_cold.
     - The gate of MB2 is switched from VS to VNEG in run mode, and the gate
       of MB1 is at VNEG. Finding 17 replaced the first trigger, "once D2
       runs", by the AWAKE level. The study starts from about 16 um of MB2.
     - Bypass leakage bench at ff_hot with the real pump. Startup bench at
       ss_cold at the chosen width.
     - Not written yet, comes with part 7.
   * - 14
     - COMP2 cannot wake at 1.0 V at ss_cold
     - serious
     - The PMOS inputs and bias diodes of COMP2 sit at VDD. A pfet diode at
       ss, -40 C and 50 nA needs 1.04 V at W/L = 32 and 0.96 V at W/L = 320,
       so COMP2 wakes between 1.04 and 1.12 V. If COMP2 wakes at 1.08 V, VOUT
       reaches 1.2 V at 19.1 ms. Without COMP2 it stalls at 1.10 V.
     - COMP2 has its own wake-up budget of 1.05 V at ss_cold, with W/L of
       about 300 for its inputs and bias diodes. It is settled in one study
       together with finding 13.
     - VDD sweep of COMP2 alone at ss_cold. Startup bench.
     - Partly in place. COMP2's input pair and its diode-connected device
       are 600 um by 2 um (W/L = 300), and the VDD sweep of the comparator
       bench gives 0.96 V at ss_cold after extraction, with the bias law's
       currents from ideal sources (``.ci/run`` on a clean clone of
       3f3922a), and 0.92 V fed from the drawn bias
       (``studies/bias_comparators.toml`` on cb0a764). The startup bench
       comes with part 7.
   * - 15
     - A pump driven by one comparator starves MB2 during the start
     - serious
     - With the pump on COMP1, VNEG reaches about -0.3 V before COMP2 wakes.
       At ss_cold VOUT then stalls at 1.078 V instead of reaching 1.2 V at
       19.1 ms. A pump driven from COMP2 alone cuts MB1 off whether COMP1
       runs or not.
     - VNEG falls only once both comparators switch. The first fix drove the
       pump's two phases from both comparator outputs. After finding 18 the
       pump is a keeper on VDD that runs while AWAKE is asserted, and the
       AWAKE threshold lies above the wake-up supply of both comparators.
     - Startup bench at ss_cold with the real pump and VNEG traced.
     - Not written yet, comes with part 7.
   * - 16
     - The unloaded cold start assumes a switch that no block contains
     - moderate
     - The cold_start row is measured with the load disconnected, but the
       first architecture has no switch to keep it disconnected. A false GOOD
       gives the loaded case, which stalls at 0.94 V at ss_cold with 16 um of
       MB2. The cold_start row of the requirements names no load, so none of
       their limits is eased.
     - The monitor contains the load switch from VOUT to LOAD, driven by
       GOOD, with a stretch row on its resistance. The architecture states
       the assumption.
     - Monitor benches with the load switch. The cold_start_loaded stretch
       row.
     - Not written yet. The monitor benches come with part 11 and
       cold_start_loaded with part 7.
   * - 17
     - A brown-out locks the rectifier up
     - serious
     - The gate of MB2 moved to VNEG once D2 ran, and nothing moved it back.
       At ss_cold the patch rests, VOUT decays to 0.7 V and VNEG returns to
       0 V. With its gate at 0 V MB2 is off, so when the source returns at
       Vp = 0.8 V only the junction of MS2 lifts VOUT, to about 0.85 V, which
       is below the wake-up supply of the comparators. The startup bench
       starts every node at 0 V and passes.
     - The block has two modes, set by the present level of VDD through the
       AWAKE detector. Nothing is latched, so a brown-out returns the block
       to start mode exactly as from rest.
     - Restart bench from VOUT of 0.3, 0.7 and 1.1 V reached by decay. Own
       row t_restart_ms of at most 20 ms at every corner.
     - Not written yet. The modes come with part 7 and the restart bench
       with part 8. ``studies/native_leakage.tcl`` shows the locked state at
       ss_cold. A 16 um MB2 with gate and body at 0 V passes 1.2e-8 uA from
       VS at 1.6 V to VOUT at 0.7 V, and 1.04 mA with its gate at VS.
   * - 18
     - The natives drain the storage capacitor when the source weakens or
       stops
     - serious
     - With both comparators idle the pump stopped and VNEG returned to 0 V.
       A diode-connected MB2 of 16 um over an MB1 of 16 um then draws current
       from VOUT at 2.0 V far above the 2 uA of control budget. A PMOS in
       series with MB2 stops the passive start (VOUT reaches 0.28 V after
       20 ms at ss_cold), and a series native with its gate at ground still
       leaks 9.1 uA at ff_hot.
     - VNEG comes from a keeper that runs from VDD whenever AWAKE is
       asserted, independent of the source, and the gate of MB2 is pulled to
       VNEG in run mode.
     - Standby bench with the source stopped and at Vp = 0.5 V. Own row
       standby_ua of at most 2 uA at every corner.
     - Not written yet. The keeper comes with part 7 and the standby bench
       with part 8. ``studies/native_leakage.tcl`` gives the drain of the
       16 um pair as 5.06 uA at tt, 0.302 uA at ss_cold and 21.2 uA at
       ff_hot, with VS settling at 0.24 to 0.33 V, and 53.5 uA at ff_hot
       with VS held at ground.
   * - 19
     - The well of MS2 is forward biased during the cold start
     - serious
     - COMP2 is dead below about 1 V, and its output held the bulk switches
       at VOUT. With VOUT near 0 V and VS rising to 1.6 V, C1 drives more
       current than a 16 um MB2 carries, so the p+ drain of MS2 forward
       biases its n-well. ngspice counts that current as output charge,
       while on silicon the vertical PNP sends it to the substrate and can
       latch up.
     - Cross-coupled bulk switches with their gates at VS and VOUT work
       without COMP2. The natives are wide in start mode, and the n+ ring of
       the MS2 array sits inside a p+ ring to GND.
     - Charge through the junction on the schematic at every corner, at
       most 1 % of the charge into VOUT.
     - Not written yet. The bulk switches come with part 6, the junction
       study with part 8 and the rings with part 9.
   * - 20
     - VNEG takes the 3.3 V natives past their rating
     - serious
     - With gate and body at a VNEG of about -1.5 V and VS or VOUT near 1.9
       to 2.0 V, as in the unloaded case at Vp = 1.0 V, a native sees 3.4 to
       3.6 V in every cycle. signoff does not check the voltage across a
       device.
     - A clamp holds VNEG at about -0.8 to -1.0 V, which still turns the
       natives off.
     - native_stress_v in the conversion, startup and restart benches, the
       unloaded run included. Own row of at most 3.3 V at every corner.
     - Not written yet. The clamp comes with part 7, the figure in the
       conversion and startup benches with part 7 and in the restart bench
       with part 8. ``studies/native_leakage.tcl`` gives 0.014 to 0.019 pA
       for a 100 um native with gate and body at -0.8 V and 2 V across it,
       at every corner.
   * - 21
     - The load switch can conduct while GOOD is low
     - serious
     - The cold_start row assumes the load disconnected, but no row showed
       the switch off during the start. A PMOS switch whose gate driver
       waits for the monitor's bias leaves its gate near 0 V, so at
       VOUT = 1.1 V the 50 kOhm load takes about 20 uA.
     - The switch gate follows VOUT whenever GOOD is low, through a pull-up
       that needs no bias.
     - Own monitor row on the LOAD current into 50 kOhm while VOUT ramps to
       the rising threshold, at most 1 uA. A cold start of the rectifier and
       the monitor joined.
     - Not written yet, comes with part 11.
   * - 22
     - Native loads break the current budget and the delay
     - serious
     - The smallest native that the models allow (0.42 by 0.9 um) at
       Vgs = 0 and Vds = 2 V draws more than the 0.15 uA share at tt and
       takes the total to about 2.9 uA at ff_hot. At ss_cold such a load
       needs about 10 us to move 20 fF by 1 V.
     - A load that sets a stage's current is a res_xhigh_po resistor.
       Natives serve only as switches and cascodes with a defined Vgs, and
       each share of the budget follows its own corner behaviour.
     - Quiescent bench at ff_hot with the whole start-up chain. Delay at
       ss_cold in the comparator study.
     - Not written yet. The delay comes with part 4 and the quiescent bench
       with the start-up chain with part 7. ``studies/native_leakage.tcl``
       gives 0.209 uA at tt, 2.0 nA at ss_cold and 1.33 uA at ff_hot for
       that device.
   * - 23
     - A restart run cannot fit the CI time
     - serious
     - With the source stopped VOUT falls only through the control current,
       about 1 V/s per uA on 1 uF. Reaching 0.3 V takes 0.35 to 1.6 s of
       simulated time with the keeper running, 200 to 800 s of CPU a run.
     - A 100 uA sink on VOUT, in the bench only, during the decay. It is
       released when the level is reached and the source returns at once,
       so a run is about 40 ms of simulated time.
     - Run count and time of each restart run in the closing note.
     - Not written yet, comes with part 8.
   * - 24
     - VNEG floats in start mode and the cold start fails at ss_cold
     - serious
     - Held only by a 2 GOhm bleeder and 0.6 pF of well capacitance, VNEG
       swings from -77 to +84 mV through the channel of MB1, and VOUT reaches
       1.028 V after 20 ms at ss_cold, never the 1.05 V of COMP2. With VNEG
       grounded it reaches 1.2 V at 13.3 ms.
     - At least 20 pF of cap_mim_m3_1 on VNEG. The startup bench prints the
       largest VNEG excursion in start mode.
     - Own row of at most 20 mV of VNEG excursion in start mode at every
       corner. Startup bench at ss_cold with the real keeper and bleeder.
     - Not written yet, comes with part 7.
   * - 25
     - At Vp = 0.5 V the block never leaves start mode
     - moderate
     - With the natives on, VOUT settles at 0.59 V at tt and 0.54 V at ff_hot
       into 50 kOhm, and reaches 0.63, 0.60 and 0.55 V unloaded after 20 ms,
       below every wake-up supply and the AWAKE threshold.
     - vce_0v5, pce_0v5 and cold_start_0v5 are stretch rows and expected
       misses, listed with this analysis. The study may try to assert AWAKE
       once both comparators have switched for several cycles.
     - Conversion and startup benches at Vp = 0.5 V.
     - Not written yet. The conversion bench comes with part 6 and the
       startup bench with part 7. The three rows stand in
       ``signoff/pending``.
   * - 26
     - A p+ ring to GND around the bypass arrays shorts VNEG
     - moderate
     - The layout rule put a p+ ring to GND around every NMOS array. Inside
       the isolated p-well that ring ties VNEG to GND, and a 50 um MB2 then
       leaks about 42 uA at ff_hot with the source stopped. Outside it, the
       guard ring check knew no ring at VNEG or VDD.
     - An isolated-well ring type: a p+ tap ring to VNEG inside, the n+
       ring of the deep n-well to VDD, and a p+ ring to GND outside.
       ``arotile::switch_array`` and the guard ring check know it.
     - Guard ring check case with the inner ring missing. Standby bench on
       the extracted netlist.
     - Partly in place. ``arotile::switch_array -isolated 1`` and
       ``arotile::mos -isolated 1`` draw the three rings, with B, NW and GR
       as separate ports, and the isolated sweep cells pass DRC and LVS in
       signoff. The fault ``no_deep_nwell`` leaves the deep n-well out, so
       that B joins GR, and LVS must fail. The check case and the standby
       bench on the extracted netlist come with part 9.
   * - 27
     - One xschem testbench cannot serve both signoff and CACE
     - serious
     - CACE 2.13 substitutes CACE{...} in a .sch template and reads its
       results from a .data file, while the deck that signoff runs takes
       {param} and prints "name = value". A testbench with CACE{vp} leaves
       that token in the built deck and voids every signoff run, and one with
       {vp} gives CACE no condition and no .data file. A generated primitive
       has no xschem/NAME.sch, so CACE stops before it simulates.
     - Each bench is one plain body netlisted from xschem (device under test,
       sources and measurements, no .param of its own), which is the deck
       that signoff runs. Each CACE template is a wrapper .sch that sets the
       conditions, includes CACE{DUT_path} and the body, and writes the .data
       file. A primitive's device under test is an xschem schematic holding
       the cell's symbol.
     - CACE and signoff agree within 1 % on one figure of each bench, at tt
       and at ss_cold.
     - In place for the primitives. Every generator writes an xschem symbol
       read back from its netlist, every bench is ``xschem/tb_NAME.sch``
       netlisted by ``make build``, and ``cace/primitives.yaml`` wraps the
       switch and matching bodies with ``xschem/primitives.sch`` as its
       device under test. ``scripts/cace_agree.tcl`` holds CACE to signoff
       within 1 % at tt in CI and at tt and ss_cold in ``make cace-full``
       (``doc/cace_primitives.md``).
   * - 28
     - A layout fault voids every bench that probes an inner net
     - serious
     - native_stress_v probes VNEG, the gate of MB2 and the inner natives.
       Under a layout fault signoff can probe only nets labelled in the top
       cell, and VNEG is no port, so the copies of bias_ratio_inverted and
       switch_quarter_width cannot run. A crash is no catch, so the faults
       check would fail at every landing.
     - Every net that a bench probes is labelled in the top cell of the
       rectifier, and a test holds the extracted netlist to carry each of
       them.
     - Both simulated faults caught by their rows, not by a void run.
     - Not written yet, comes with part 9.
   * - 29
     - CI cannot end within 60 minutes on a 2-core machine
     - serious
     - A machine of this project may have 2 cores. The primitives alone took
       17.5 min on 8 cores, and the architecture's 40 min of rectifier
       simulation on 2 cores left out the rectifier's DRC, LVS and extraction, its fault
       copies that rebuild and re-extract it, the monitor and the CACE
       install.
     - The CI budget adds up every measured item on 2 cores. CI runs each
       CACE datasheet at its typical point only, and the full runs are made
       outside CI. The layout part keeps the sum under 60 min, and each
       block's closing note gives the time of every item.
     - CI timed under two cores (taskset) at each review.
     - Partly in place. Finding 37 splits the primitives' sign-off into five
       configurations that run side by side, and gives CI's time on 8 cores
       and on 2. The CACE install and the typical points of the primitives'
       datasheet are in CI and in its time. The blocks' items join the sum
       with parts 4 to 11.
   * - 30
     - The comparator probe's delay at ss_cold used typical bias currents
     - serious
     - IR follows VT/R. At ss_cold VT is 0.777 of tt and R about 1.15 of tt
       (1.27 with the dropped temperature coefficient), so IR is about
       100 nA against 150 nA and the comparators get about 30 and 40 nA. The
       measured 2.3 us turn-off delay then scales to about 3.4 us, over the
       3 us budget.
     - Until the bias exists, the comparator benches feed at each corner the
       currents that the bias law gives there, with the resistor's
       temperature coefficient applied, and the delay budget is met at those
       currents.
     - Comparator delay at ss_cold at that corner's bias current.
     - Not written yet, comes with part 4. ``studies/passives.tcl`` gives the
       resistor with either coefficient applied (finding 36).
   * - 31
     - CACE's corners are not signoff's
     - serious
     - CACE selects one section of the combined library through the kit's
       corner symbol, and its ss and ff sections keep nominal R and C, while
       signoff's ss_cold and ff_hot load the high and low R and C files. The
       same 0.35 by 87.5 um resistor reads 644.8 kOhm in CACE's ss at -40 C
       and about 741 kOhm in signoff's ss_cold, so the bias differs by 15 %
       under one name, and the crossing of passives against transistors
       cannot be set at all.
     - The CACE templates load the transistor, resistor and capacitor
       parameter files of the combined library as separate conditions, named
       as signoff's corners, so that the crossings turn each one on its own.
     - CACE against signoff at ss_cold on one figure.
     - In place for the primitives. The templates take process, res and cap
       as three conditions and load the same files as signoff. The kit has
       a resistor and capacitor file for both nominal or for both at an
       extreme only, so the datasheet runs nominal passives in one parameter
       and the four extreme pairs in another (finding 38).
   * - 32
     - A registry outage passes quietly
     - minor
     - If CACE cannot be installed, the fallback to plain ngspice runs only
       signoff's points and CI still passes.
     - A failed CACE install fails CI. The fallback serves a machine without
       CACE outside CI, and the README says so.
     - The CI log of a run without the registry.
     - In place. ``make cace`` installs CACE 2.13.0 into
       ``build/cace-venv`` and fails when pip fails, and ``.ci/run`` fails
       with it. The README names ``signoff sim`` as the fallback outside
       CI.
   * - 33
     - The tool row has nothing failing under a signoff key
     - minor
     - Once the quiescent row passes in signoff on the combined library, a
       'tool:' row under rectifier:spec:quiescent has nothing failing under
       it, and signoff asks for its removal.
     - The 'tool:' row stands under a key of the project's own and stays
       until the library or signoff applies the coefficient. The project's
       own check stands in meanwhile.
     - ``signoff/pending`` read at review.
     - In place. The row ``arotile:models:res_xhigh_po_tc`` of
       ``signoff/pending`` starts with 'tool:', and ``studies/passives.tcl``
       stands in (finding 36).
   * - 34
     - The two kit libraries disagree on the resistor's value, not only on
       its coefficient
     - minor
     - At 27 C the 0.35 um resistor reads 644.8 kOhm in the combined library
       and 500.1 kOhm in libs.tech/ngspice, which no temperature coefficient
       explains. The combined model divides by the effective width
       (w - 0.056 um, less a narrow-width term below 0.69 um), and the older
       base model of libs.tech/ngspice by the drawn width. The combined card
       also writes tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3 at the nominal
       2 kOhm sheet, where the older model scales that term by the sheet's
       variation, zero at nominal.
     - Values come from the combined library that signoff judges. The
       project's own check applies both coefficients, and the design holds
       with either.
     - Passives study at three temperatures.
     - In place for the library. ``tclsh studies/passives.tcl`` prints the
       0.35 by 87.5 um line in both libraries at -40, 27 and 85 C (645.2
       kOhm at each in the combined library, 555.9, 500.6 and 462.5 kOhm in
       libs.tech/ngspice, at 10 mV), and every sweep resistor with each
       coefficient applied. ``tests/passives.test.tcl`` holds the correction
       to a hand calculation at -40 C and 85 C that a swapped sign of either
       coefficient, or body and head coefficients exchanged, would miss.
       Each block that uses the resistor shows its figures with both, from
       part 4 on.
   * - 35
     - The mirror's row ends break npc.2
     - moderate
     - A mirror at L = 0.77 um in a row of 200 fingers gives two npc.2
       errors in the kit's KLayout deck, one at each row end, and so does a
       row of 24 fingers at L = 0.75 um. Magic centres the cuts of each poly
       contact and grows the nitride poly cut 0.1 um around them. The dummy's
       contact ran along its whole gate 0.38 um from the gate bar's contact,
       so the two nitride cuts stood 0.18 um apart plus both cuts' insets,
       which depend on the gate length and the row. Where that fell between
       0.26 um, under which Magic merges them, and the 0.27 um of npc.2, the
       deck refused it. LVS and extraction pass, so only DRC sees it.
     - The dummy's poly contact is one cut at the outer end of its gate,
       which keeps the two contacts at least 0.61 um apart at every length.
     - Seven mirrors that broke npc.2 before the mend, of each device type,
       both placements and with rings. Every generator that draws gate
       contacts swept at 13 lengths from 0.53 to 0.89 um in rows of more than
       a hundred fingers. A library test that the dummy's contact is one cut
       0.47 um clear of its neighbour.
     - In place. The 59 cells are in ``signoff/matched.toml``,
       ``signoff/transistors.toml`` and ``signoff/switches.toml`` and pass
       DRC, LVS and extraction. ``tests/matched.test.tcl`` holds the dummy's
       contact at seven mirror sizes and in both pair patterns, and 9 of its
       cases fail on the drawing before the mend.
   * - 36
     - The resistor's temperature coefficient is missing from the models
     - serious
     - The combined library gives res_xhigh_po no temperature coefficient in
       ngspice. Its coefficients sit on a ``.model`` card of a resistor whose
       value is an expression of its own voltage, and ngspice drops them
       there. A 0.35 um by 87.5 um resistor reads 645.2 kOhm at -40, 27 and
       85 C, where libs.tech/ngspice gives 555.9, 500.6 and 462.5 kOhm. A
       bias current set by it is about 10 % lower at -40 C and 8 % higher at
       85 C than signoff simulates. The earlier entry of finding 6 gave
       another cause, which was not what was seen.
     - A 'tool:' row of the project's own names the gap until the library or
       signoff applies the coefficient. ``studies/passives.tcl`` stands in
       and prints each sweep resistor at -40, 27 and 85 C with the body's
       tc1 at -1.47e-3 and at -2.47e-3. Every figure that depends on the
       resistor holds with either.
     - ``tests/passives.test.tcl``: one point against a hand calculation,
       and a check that the combined library still drops the body's
       coefficients, so that the correction is not counted twice.
     - In place as the stand-in. The reference manual and finding 6 give the
       cause and both libraries' values.
   * - 37
     - CI is too slow on two cores
     - serious
     - With ``.ci/run`` held to two cores by taskset on a fresh clone, the
       primitives alone took 1,576 s: DRC 530 s, LVS and extraction 234 s,
       the rows 65 s and the eight fault copies 893 s. A fault copy rebuilt
       and re-checked all 111 cells, whichever cell its patch touched, and
       DRC ran as one process over every cell.
     - The sweep's sign-off is split into ``signoff/primitives.toml`` (the
       locked limits, the reference cells and their benches) and four
       configurations by generator family, each with the faults of its
       generators and a build target that draws only its own cells.
       ``make signoff`` runs them side by side.
     - CI time under two cores at every landing, with each configuration's
       check times.
     - In place. ``.ci/run`` on a clean clone of bd9a3a7 with 170 sweep
       cells ended in 1,102 s under ``taskset -c 0,1`` and 558 s on 8 cores.
       On two cores the configurations took 135 s (primitives), 169 s
       (passives), 581 s (matched), 828 s (switches) and 922 s
       (transistors), run side by side, and ``make test`` about 170 s. The
       slowest items were the DRC of the transistors (639 s) and the fault
       copies of the switch arrays (490 s).
   * - 38
     - The kit pairs a nominal resistor file only with a nominal capacitor
       file
     - minor
     - The combined library has rescap files for both nominal and for the
       four pairs of low and high, and none for one nominal with one
       extreme. A CACE parameter that sweeps res and cap over low, nom and
       high runs the full product, and 480 of its 1,080 points stopped on a
       missing include.
     - Each datasheet runs nominal passives in one parameter and res and
       cap over low and high in another, so that no point names a file the
       kit lacks.
     - The full run of ``cace/primitives.yaml`` with every point simulated.
     - In place in ``cace/primitives.yaml``.
   * - 39
     - A testbench named after an xschem device takes that device's pins
     - minor
     - xschem netlisted ``xschem/switch.sch`` with the header of its own
       library's ``switch.sym`` (``**.subckt switch P M CP CM TABLE``). It
       was only a comment, but a bench and a library symbol of one name
       invite a wrong placement.
     - Testbenches are named ``tb_NAME.sch``. signoff's bench names, which
       the locked figures use, are unchanged.
     - The netlisted decks read.
     - In place.
   * - 40
     - The reference switch arrays missed their rows at the hot skewed
       corners
     - serious
     - The first CACE run of the primitives gave 50.72 Ohm for the 96 um
       NMOS array at fs and 85 C, and 50.07 Ohm for the 320 um PMOS array at
       sf and 85 C, after extraction at vdd = 2.0 V, against 50 Ohm. The
       specification's three corners miss these, and the NMOS array at ss
       and 85 C had only 0.17 Ohm left.
     - The reference arrays are 112 um (``sw_n5v_w7_l050_nf8_c2``) and
       352 um (``sw_p5v_w11_l050_nf8_c4``). ``signoff/primitives.toml`` holds
       the locked rows at ten crossings at vdd = 2.0 V as well. The 96 um
       and 320 um arrays stay in the sweep as cells of
       ``signoff/switches.toml``.
     - The crossings in ``signoff/primitives.toml`` at every landing.
     - In place. The worst figures are 44.4 Ohm (NMOS, fs at 85 C) and
       46.8 Ohm (PMOS, sf at 85 C) in ``doc/cace_primitives.md``.
   * - 41
     - The paper's two input pairs halve the built-in offset
     - serious
     - Equation 4 of the unbalanced-biased comparator paper gives the offset
       of one common-gate pair whose devices carry the two currents. The
       two cross-connected pairs of its Figure 3 share the 3:4 imbalance
       between two exponentials, so their push-pull first stage switches at
       about half of it: -5.41 mV against -11.11 mV for a single
       pair of the same 16 um by 4 um devices and currents at tt. The
       spread budget of a quarter of the built-in offset would then be
       missed by half.
     - Each comparator has one common-gate pair: the diode-connected device
       on one input and the other device on the other, biased at 3:4 (COMP1)
       and 4:3 (COMP2).
     - ``studies/comparator_topology.tcl``. ``make agree`` holds the mean
       offsets to Equation 4 within a ratio of 0.7 to 1.4.
     - In place. The means after extraction are 1.04 and 0.80 of Equation
       4 at tt (``doc/comparators.md``).
   * - 42
     - COMP2 chattered after every turn-off
     - serious
     - With the feedback capacitor on the shared gate of COMP2's 600 um
       input pair, each feedback edge most likely reached the first-stage
       mirror through the drain-to-gate capacitance of the input device with
       the opposite sign. After a step to the current zero the output fired
       short pulses for the whole 50 us window at tt, ss_cold and ff_hot in
       the comparator bench on the schematic of that version, which is not
       kept, and a delay read at the first crossing still looked valid.
     - The feedback loop runs from the common-source stage through the
       0.5 MOhm resistor and the 0.2 pF capacitor to the mirror input, a
       low-impedance node that the input device does not couple back into.
       The comparator bench stops the run when an output turns on again
       before the window ends.
     - Comparator bench at every corner and crossing.
     - In place. No run of ``signoff/rectifier.toml`` or of
       ``studies/comparator_crossings.toml`` stops on it.
   * - 43
     - Extraction made COMP2 miss its delay budget at ss_cold
     - serious
     - With 3 and 4 units of bias, COMP2's turn-off delay at ss_cold is
       2.44 us on the schematic and 3.50 us after extraction, against 3 us
       (``signoff sim signoff/rectifier.toml comparator --corner ss_cold``
       on 3f3922a with the stand-in bias's COMP2 sources set back to 3 and
       4 units). The wiring of the input pair's gate line couples 55 fF to
       VS and 54 fF to the input device's drain in the extracted netlist of
       the same run, so a step of VS is partly carried by the gate.
     - COMP2 takes one and a half times COMP1's bias units (4.5 and 6 units
       of IR / 5), 317 nA at tt, still within the 0.35 uA share of each
       comparator.
     - The delay_p row on the extracted netlist at every corner.
     - In place. 2.35 us at ss_cold and 2.49 us at the slowest crossing
       (ff at -40 C with high R and C).
   * - 44
     - A DC sweep of the bias's supply finds a false state
     - moderate
     - At ss_cold the sweep from 0 V jumps at 1.8 V to a solution with the
       top of R 0.84 V below ground, and the run reads no current at 2 V
       (``signoff sim signoff/rectifier.toml bias --corner ss_cold`` on an
       earlier layout of the bias; the same deck passes without the HSPICE
       compatibility mode that signoff sets).
     - The bias bench ramps the supply from 0 V to 2 V over 40 ms, faster
       than a cold start, and reads IR across R.
     - Row wake_ir at every corner.
     - In place. 0.999, 0.811 and 0.654 V at ss_cold, tt and ff_hot.
   * - 45
     - The bias's sources slow the comparators
     - serious
     - The PMOS sources of IBN1 and IBP2 are 360 and 720 um wide for the
       wake-up supply, and their drains sit on the comparators'
       first-stage outputs. Fed from such a bias the comparators turned off
       in 5.8 and 10.1 us at tt and 8.9 and 11.5 us at ss_cold, against
       1.35 and 1.68 us at tt and 2.35 us at ss_cold with ideal sources
       (``signoff sim`` of the comparator bench fed from an earlier layout).
     - Each long source sits under a short cascode of 5 um per unit whose
       gate is tapped 14 % under PG from the follower's load.
     - ``studies/bias_comparators.toml`` at every corner.
     - Open. 2.72 and 2.71 us at tt and 2.05 and 2.37 us at ff_hot, but 3.69
       and 3.20 us at ss_cold on cb0a764 (``plan:bias:comparator_delay`` on
       ``signoff/pending``). The comparators have not been run from the
       bias as redrawn for finding 50, which the comparator repair (issue
       29) does.
   * - 46
     - The IBP1 sink leaves COMP2's ratio short
     - minor
     - IBP1 comes from an NMOS mirror whose output sits near 1.0 V against
       0.6 V on its diode, so IBP2 : IBP1 is 1.2 to 2.1 % under 4 : 3, which
       moves COMP2's built-in offset by up to about 0.7 mV.
     - A longer or cascoded sink.
     - Row ratio_p, within 2 %, at every corner.
     - In place. The core and the sink are 8 um long. -1.22, -0.93 and
       -1.48 % at tt, ss_cold and ff_hot after extraction (``signoff run
       signoff/rectifier.toml`` on 362190c), against -1.69, -1.23 and
       -2.11 % on cb0a764.
   * - 47
     - The CI budget's own items need more core time than 2 cores have
     - serious
     - 3,600 s less the measured 1,624 s leaves about 3,950 core-seconds.
       The items counted as about 1,000 ms of simulation come to at least
       1,228 ms (240 conversion runs of 3 ms, 6 of 8 ms, 9 restart runs of
       40 ms, up to 9 startup runs of 20 ms) before standby and the stretch
       runs, which at 4 s/ms is 1.3 times what is left, with nothing for the
       layout checks or fault rebuilds.
     - The budget is built from counted runs and their simulated lengths
       (about 2,570 ms), with 600 core-seconds set aside for layout checks
       and rebuilds, which allows at most 1.3 s per simulated ms on the
       extracted rectifier. The maximum step, initial conditions, resistor
       segments, fingers and keeper frequency are design inputs.
     - CI held to 2 cores by taskset, with the whole rectifier, its run
       count and simulated time in the closing note of part 6. The bias's
       share is the benchmark of ``doc/bias.md``.
     - Open. The doubler of the runaway study costs 6.26 s a simulated ms
       after extraction at 1 us with the drawn bias and 3.18 s with the law
       stand-in (``studies/bias_cost.txt`` on 3b3bcbf), both over 1.3 s, and
       most of it lies in the switch arrays' extracted wires and fingers.
       The rectifier's counted runs come with part 6.
   * - 48
     - Short conversion runs leave the inverted-ratio fault without a figure
     - serious
     - VOUT approaches its final value by about 0.58 a cycle, so a 3-cycle
       run must start within 2.7 mV of it. The bias_ratio_inverted copy
       starts from the nominal initial conditions and settles about 7 mV
       lower, so it stops at the fixed count with no figure, which is no
       catch. VNEG and the pump capacitors left to the operating point also
       start the natives at Vgs = 0.
     - The fixed cycle count is set from the largest start error of any
       sample or fault copy (at least the probe's 8 cycles), and VNEG and
       the pump capacitors are in the initial conditions.
     - The bias_ratio_inverted copy at ss_cold and ff_hot from the nominal
       initial conditions prints reverse_pct above 2 %, and a sample started
       40 mV low converges within the count. Both come with the conversion
       bench in part 6.
     - Open until part 6 (``plan:faults:bias_ratio_inverted`` on
       ``signoff/pending``).
   * - 49
     - The turn-off delay misses 3 us at ss_cold once fed from the drawn bias
     - serious
     - 3.69 and 3.20 us after extraction against the stand-in's 2.35 us.
       The drawn bias's extra current at ss_cold (21.7 against 18.4 nA a
       unit) comes from the coefficient that the combined library drops.
       With it applied R rises 1.17 times from 25 to -40 C and the unit
       falls to about 18.5 nA, so the delays on silicon would be longer
       still.
     - The 3 us budget stands, met after extraction fed from the drawn bias,
       and again with the coefficient applied to R and RF. The cause is
       found before it is mended.
     - The delay bench at ss_cold, extracted, fed from the drawn bias, with
       and without the coefficient, in the comparator repair (issue 29).
     - Open (``plan:bias:comparator_delay`` on ``signoff/pending``). With
       the coefficient applied the redrawn bias gives 18.4 and 17.4 nA a
       unit at ss_cold with tc1 of -1.47e-3 and -2.47e-3, against 20.4 nA
       without it (``studies/bias_tc.txt``).
   * - 50
     - The bias's phase margin was measured only at 2.0 V
     - serious
     - RF sets MF's current from VDD, so at ss_cold it falls about 2, 4 and
       13 times at 1.5, 1.2 and 1.0 V, and the pole at PG with it. A
       two-pole estimate turns the 48 degrees of a 5 pF fix at 2.0 V into
       about 37, 26 and 14 degrees at 1.5, 1.2 and 1.0 V.
     - At least 45 degrees of phase margin and 10 dB of gain margin at
       every corner from the bias's wake-up supply to 2.0 V. The bias has
       1.82 pF from A to PG and 5.46 pF from A to ground, RF of 3,000
       squares and a short M23.
     - Bench ``loop`` (``xschem/tb_loop.sch``) with rows loop_pm and
       loop_gm at 1.0, 1.2, 1.5 and 2.0 V, ``tests/loop_bench.test.tcl``,
       and the response to a 50 mV step of VDD in ``studies/bias_step.tcl``.
     - In place. The lowest margins after extraction are 57.5, 59.9 and
       58.1 degrees and 19.6, 19.1 and 20.1 dB at tt, ss_cold and ff_hot
       (``signoff run signoff/rectifier.toml`` on 362190c), against 16.6,
       14.9 and 19.3 degrees on the bias extracted at 6532058.
   * - 51
     - A compensation capacitor from A to VDD holds the bias off while VDD
       rises
     - serious
     - The capacitor makes A follow VDD, so at ss_cold the PMOS carry about
       9 pA and the loop pulls A down with about 63 pA, while a passive start
       at 32 V/s pushes 160 pA into 5 pF. The bias stays off through the
       range where COMP1 must wake, and once the ramp slows it needs about
       2 ms to start, against 0.9 ms of start-up margin.
     - The compensation goes to ground (CA) and across the follower (CC),
       never to VDD.
     - Bench ``bias_start`` (``xschem/tb_bias_start.sch``), VDD ramped at
       32 V/s from 0 V and stepped from 0.3 to 1.2 V, with rows
       start_ramp_ss_cold, start_ramp_tt, start_ramp_ff_hot and start_step,
       and ``tests/bias_start_bench.test.tcl``. The startup bench with the
       drawn bias comes in part 7.
     - In place. After extraction IR reaches 90 % at 0.992, 0.805 and
       0.649 V of the ramp and 127, 55 and 23 us after the step at ss_cold,
       tt and ff_hot (``signoff run signoff/rectifier.toml`` on 362190c).
   * - 52
     - The VOUT guard stops the conversion bench's own two-start test
     - minor
     - The steady VOUT is 1.924, 1.928 and 1.922 V at tt, ss_cold and
       ff_hot, so the test's start at 1.05 of it (about 2.02 V) is above a
       guard at 2 Vp + 10 mV from t = 0, and the test cannot run.
     - The guard trips when VOUT exceeds the larger of 2 Vp and its starting
       value by more than 10 mV after t = 0.
     - The two-start test at every corner, and guard cases 9 and 11 mV past
       the bound, the second stopping the run, with the conversion bench in
       part 6.
     - Open until part 6.
   * - 53
     - The runaway can recur at other nodes held only by res_xhigh_po and
       capacitance
     - serious
     - In start mode MB2's gate hangs on a res_xhigh_po to VS and its own
       gate capacitance, as F did. A runaway there turns MB2 on, and VOUT
       reaches 1.2 V at the next VS peak while VOUT stays under its bound, the
       VDD current stays positive and the comparators' outputs and F stay
       inside the rails, so a false t_start_ms is printed.
     - A resistor that must stay res_xhigh_po for its area keeps it. Every
       node whose only DC path runs through res_xhigh_po is listed from the
       block's netlist, and every transient testbench that holds the block
       watches it and stops with no figure when it leaves the rails by more
       than 0.5 V.
     - ``scripts/watch_nodes.tcl`` and ``tests/watch_nodes.test.tcl``, which
       fail when a transient testbench misses a listed node. The bench
       tests' stand-ins 0.4 and 0.6 V past each rail. The startup and
       restart benches watching MB2's gate come with parts 7 and 8.
     - In place for the comparator, offset, bias and study benches. The
       lister finds no such node in either comparator and 22 in the bias as
       redrawn for finding 50 (PGC and the joints of R and RF, 77 before),
       each labelled in the layout so that the extracted netlist names it.
   * - 54
     - CACE and the plain ngspice fallback integrate with the trapezoidal
       rule
     - serious
     - gear and reltol = 1e-4 were set in no configuration, and
       ``cace/spiceinit`` sets neither, so CACE's typical point in CI and
       its crossings ran the rule under which VOUT climbed to 6.3 V and
       ringing read as 1.7 % reverse charge.
     - One file, ``signoff/options.spice``, holds both options. Every
       configuration loads it through its ``[spice]`` include, every CACE
       template includes it, and so does the plain ngspice header of the
       tests and studies (``matching::header``).
     - ``tests/options.test.tcl``, which reads the netlists that CACE writes
       for the typical points. CACE against signoff on reverse_pct comes with
       the rectifier's datasheet in part 10.
     - In place. With the change the comparators' delays moved by under
       0.4 % at tt and ss_cold (``signoff run signoff/rectifier.toml`` on
       0c58dd9 and on aa840b3). At ff_hot that run stopped on the
       comparator bench's check for a second turn-on, which read a sample a
       few ps after the crossing of vdd/2, because meas keeps seven digits
       of the crossing time. The check now starts 1 ns after the crossing,
       with its case in ``tests/comparator_bench.test.tcl``.
   * - 55
     - The runaway study could not show the cure
     - serious
     - Once the cells are reshaped, a control of the same cells may show no
       runaway, and a drawn result of none then proves nothing. No runaway in
       24 runs still allows a rate of about 12 % at 95 % confidence, against
       about 270 transients in each CI run, and the inverted-ratio copy,
       which must print a figure, was left out.
     - The study judges every node, runs 40 samples at each corner and 8
       with the bias ratio inverted at the benches' step, and keeps a control
       built from the cells of 0c58dd9.
     - ``studies/runaway.tcl``, record in ``studies/runaway.txt``.
     - In place. None of the 177 runs of the cells as drawn ran away (123 at
       1 us, 27 inverted, 27 at 0.25 us), and the control ran away in 7 of
       27, at COMP1's feedback resistor in each. With no runaway in the 150
       runs at 1 us the rate there is under about 2 % at 95 % confidence.
   * - 56
     - The bias's cost target could not close the CI budget and was measured
       at other settings
     - serious
     - 1.5 times the law stand-in's 0.96 s per simulated millisecond at
       0.25 us is 1.44 s, over the 1.3 s budget before extraction, which made
       the drawn-bias run 2.4 times slower.
     - The runaway repair goes first, and the cost is measured at the
       benches' settings and maximum step on the extracted netlists, with
       the absolute figure written beside the budget.
     - The benchmark of the bias repair (issue 28) in ``doc/bias.md``.
     - Open. The drawn bias costs 1.97, 2.12 and 2.34 times the law stand-in
       after extraction at 1, 0.25 and 2 us, against 1.5, down from 3.86,
       3.74 and 3.02 before the repair (``plan:bias:transient_cost`` on
       ``signoff/pending``).
   * - 57
     - The comparators' wake-up rows use a DC sweep that the drawn bias makes
       unreliable
     - serious
     - wake_n and wake_p come from a DC sweep of VDD. Fed from the drawn
       bias, a sweep that jumps to the false state of finding 44 prints a
       false wake-up of 1.81 V, and a sweep cannot see a bias held off while
       VDD rises (finding 51).
     - Wake-up is measured with a slow transient ramp of VDD and again at
       32 V/s.
     - The wake-up bench of the comparator repair (issue 29) and its
       stand-in that jumps.
     - Open until the comparator repair. The rows still use the DC sweep
       fed from the bias law.
   * - 58
     - A supply-current guard averaged over the whole run hides a late
       runaway
     - minor
     - The control current is about 1.15 uA over 8 ms, 9.2 nC. A runaway
       that sources 1.1 to 2.6 mA is hidden if it starts within the last 3.5
       to 8.4 us.
     - The guard averages over each period of the input, or each 10 us where
       the input is a ramp or a step.
     - Cases of ``tests/comparator_bench.test.tcl`` and
       ``tests/bias_bench.test.tcl`` with stand-ins that source current into
       the supply within one 10 us window of a longer run.
     - In place for the comparator, offset, bias and study benches. The
       conversion, startup and restart benches bring it per period with
       parts 6 to 8.
   * - 59
     - MF's deep n-well reached no net
     - minor
     - The well floated under PG, and LVS of the flattened bias matched.
     - Row A's supply rail reaches MF's well strap.
     - ``make floating`` on the blocks' extraction.
     - In place.
   * - 60
     - Statements held under fewer conditions
     - minor
     - At 1.0 V and ss_cold, fed from the drawn bias, COMP1's ratio falls
       and its offset sign can flip, and at fs the loop loses gain.
     - Each names its conditions.
     - None.
     - In place.
