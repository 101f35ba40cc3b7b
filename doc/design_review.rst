Design review
=============

The architecture of the library and the rectifier was put through a design
review before any design work started. Each finding below gives the case that
fails, its severity, the fix that the architecture now contains, and the test
or run that must cover it. Findings keep the numbers of the design review.
Findings 1 to 12 concern the architecture as first written. Finding 12 comes
from simulation on the PDK models rather than from the review itself, and
findings 13 to 16 come from a second review of the start-up change that
finding 12 brought in.

The status column gives the state of the library core landing. A test that is
not written yet names the part of the work order that brings it:

1. Library core: ``arotile::mos``, ``arotile::guard_ring``, the ΔV script,
   the primitive sweep, and CI with signoff.
2. Switch arrays with bulk ties and the isolated p-well, with the ``switch``
   bench (on-resistance of the reference arrays).
3. Mirrors, common-centroid pairs, MIM capacitor and xhigh_po resistor, with
   the ``matching`` bench.
4. Comparators COMP1 and COMP2 with the offset bench.
5. Bias circuit and the quiescent bench.
6. Rectifier schematic, the conversion and startup benches, and the sizing
   and start-up studies.
7. Whole rectifier layout, extraction, the three faults and the guard ring
   check (``scripts/check_guard.tcl``).
8. CACE datasheets and corner crossings.
9. VOUT-good monitor.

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
       pumped from the comparator outputs and at 0 V during a cold start.
       With the body at -1.5 V the leakage is 0.028 uA/um at ff, 85 C. A
       start-up and leakage study settles the scheme and the widths.
     - Bypass leakage bench at ff_hot. Startup bench at ss_cold with the
       chosen widths. reverse_charge Monte Carlo at ff_hot.
     - Not written yet, comes with part 6.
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
     - Partly in place. ``scripts/delta_v.tcl`` recomputes the built-in
       offsets from Equation 4 of the unbalanced-biased comparator paper
       (Section III.B), -10.5 mV and +8.5 mV at 27 C and about -8.1 mV and
       +6.6 mV at -40 C. Its tests hold the 27 C values to the paper's
       numbers and check the -40 C values. The offset bench is not written
       yet and comes with part 4.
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
       with part 7.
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
     - Not written yet. The quiescent bench comes with part 5, and both
       checks on the rectifier with part 6.
   * - 6
     - Quiescent allocation over 2 uA at ff_hot
     - serious
     - IR = eta VT ln 8 / R rises 1.19 times with VT and 1.35 times with the
       low, hot xhigh_po resistor, so 1.3 uA at tt becomes about 2.09 uA at
       ff_hot.
     - The current into VDD is budgeted at 1.15 uA at tt (bias 0.3 uA and
       each comparator 0.4 uA), which is about 1.85 uA at ff_hot.
     - Quiescent bench at ff_hot.
     - Not written yet, comes with part 5.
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
     - Not written yet. The wake-up sweep comes with part 5 and the startup
       bench with part 6.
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
     - In place as reporting. This landing runs no transient, so the budget
       is not exercised yet.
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
     - Partly in place. The 1200 um switch_array sweep point is not written
       yet and comes with part 2.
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
     - Not written yet, comes with part 7.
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
     - Not written yet. The wake-up sweeps come with parts 4 and 5, and the
       startup bench and cold_start_loaded with part 6.
   * - 13
     - Body bias alone cannot turn MB2 off
     - serious
     - MB2 stays diode-connected, so in reverse Vgs = 0. At ff_hot it leaks
       870, 17 and 12.4 pC per um a cycle with VNEG at 0, -1.4 and -1.5 V.
       Only 11 to 15 um then fit the bypass share of 0.19 nC, while 8 um
       never starts at ss_cold.
     - The gate of MB2 is switched from VS to VNEG once D2 runs, and the gate
       of MB1 is at VNEG. The study starts from about 16 um of MB2.
     - Bypass leakage bench at ff_hot with the real pump. Startup bench at
       ss_cold at the chosen width.
     - Not written yet, comes with part 6.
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
     - Not written yet. The COMP2 sweep comes with part 4 and the startup
       bench with part 6.
   * - 15
     - A pump driven by one comparator starves MB2 during the start
     - serious
     - With the pump on COMP1, VNEG reaches about -0.3 V before COMP2 wakes.
       At ss_cold VOUT then stalls at 1.078 V instead of reaching 1.2 V at
       19.1 ms. A pump driven from COMP2 alone cuts MB1 off whether COMP1
       runs or not.
     - The two phases of the pump come from both comparator outputs, so VNEG
       falls only once both comparators switch.
     - Startup bench at ss_cold with the real pump and VNEG traced.
     - Not written yet, comes with part 6.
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
     - Not written yet. The monitor benches come with part 9 and
       cold_start_loaded with part 6.
