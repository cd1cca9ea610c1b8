Design review findings
======================

The plan was reviewed once before design work. The table keeps each finding, its fix in the
plan and the test or run that must cover it. Where that test or run is not built yet, the
issue that builds it is named.

.. list-table::
   :header-rows: 1

   * - Id
     - Finding
     - Severity
     - Fix
     - Test or run
   * - R1
     - Droop budget was 1000 times too tight
     - blocks binding rows
     - Budget is C x 10 V/s (5 pA on 0.5 pF); thin-oxide devices on both kits
     - bench ``hold`` (``benches/comparator/hold.sp``), rows droop and droop_mc on SKY130;
       SG13G2 waits for issue 4
   * - R2
     - Reset cannot set mid-trim, and no bench sees it
     - blocks residual_offset
     - Reset transmission gate sized for five time constants at ss_cold; power-up start with uic
     - bench ``cal`` starts one transient from TP = TN = 0 V with uic and VTRIM at its level
       (the storage capacitors return to VTRIM, so a rising VTRIM would lift the nodes and hide
       the reset), holds RST 500 ns and runs the protocol; its error is
       ``residual_power_up_mv`` inside ``cal.residual_mv``
   * - R3
     - The minimum-L patch fails no row when the switch is held deep off
     - blocks a fault
     - Storage switch off at Vgs = 0 with its far side at a pump rail; SG13G2 switch by study
     - fault ``storage_switch_min_l`` on the project's row droop_low_supply. At 1.62 V with
       VTRIM at the top of the common-mode range the storage PMOS are held only 0.34 V beyond
       off, where their length sets the leakage, so the patch (every storage switch at the
       kit's minimum length) must fail that row
   * - R4
     - The drive to the ends never reaches them
     - blocks a fault and settle
     - Pump keeps TP + TN and stops at a symmetric clamp around VTRIM
     - rows trim_range and settle, and fault ``input_w_half`` on residual_offset (caught: 15.9 to
       30.0 mV against 1.5 mV)
   * - R5
     - A figure without a value voids the run
     - breaks CI
     - Settle prints 65, bisection prints the bracket edge, decision time on a toggling sequence
     - ``tests/test_cal_bench.py`` runs the cal deck with an input beyond the bracket and checks
       that the edge is printed, and that a missing or garbled figure fails; the decision time is
       taken on a sequence that toggles the output. A protocol held at +300 mV must print
       settle 65 with every figure present
   * - R6
     - Coarse step has no upper bound
     - blocks residual_offset and a fault
     - Fine step at most 0.5 mV, coarse at most 38 fine steps, at every corner
     - rows fine_step and step_ratio at every corner, fault ``storage_cap_quarter``
   * - R7
     - CI over 60 minutes on two cores
     - breaks CI
     - Trimmed array for the trim store Monte Carlo; state carried by stop, alter, resume
     - doc/ci_time.rst at each landing
   * - R8
     - Energy row leaves out the clock drive
     - degrades a figure
     - Own clock buffer in the block; bench drives CLK through an inverter on a measured supply
     - rows energy and energy_mc of ``signoff/comparator_sky130.toml``, with the charge of the
       bench's clock-driver supply counted, and ``tests/test_cal_bench.py``, where 100 fF on CLK
       must add C x VDD^2 to the figure
   * - R9
     - gmin cross-check fails a good design and is empty on SG13G2
     - breaks CI
     - Droop at gmin 1e-15 S and 1e-17 S agrees within 0.05 mV; SG13G2 bench says gmin is ignored
     - ``tests/test_hold_bench.py`` requires the droop at 1e-15 S and 1e-17 S to agree within
       0.05 mV and to differ (identical figures would mean the option was lost); SG13G2 waits
       for issue 4
   * - R10
     - Model tracking in percent of a trip point near zero
     - breaks CI
     - Error taken over the transistor-level trim span
     - model_tracking row; not built yet

Second review
-------------

A second reading of the plan gave five cases, none of them simulated when they were raised.
The run that shows each is named here. C2 waits for the trim store.

.. list-table::
   :header-rows: 1

   * - Id
     - Case
     - Fix in the plan
     - Run that must show it
   * - C1
     - A refresh moves charge between TP and TN only, so a drift of both nodes in the same
       direction is never corrected and the trim pair turns off after tens of milliseconds
     - A full calibration at least every T_full, from the drift that a refresh still corrects
       (dTCM) and the common-mode drift rate at 85 C
     - bench ``cal`` restarts from ``.ic`` of TP and TN both moved by +dTCM and by -dTCM (10 mV)
       and runs 8 fine cycles (``residual_refresh_up_mv``, ``residual_refresh_down_mv``);
       bench ``hold`` prints ``hold.cm_drift_mv``
   * - C2
     - Rows 1 to 6 of the trim store are never written, so no more than one cell opposes a
       read, where a full array can have seven
     - Rows 1 to 6 all ones in one pass and all zeros in a second; the trimmed array keeps the
       other rows' read devices at their worst gate level
     - ``rw.errors`` and the ``trim`` bench (trim store issue); not built yet
   * - C3
     - The trim is right only at the input common mode it was calibrated at, because gm_input
       follows VCM while gm_trim follows VTRIM
     - VTRIM tied to the input's common-mode reference, a stated calibration range and a
       stated move of +-dVCM after calibration. The storage capacitors return to VTRIM, so the
       stored trim follows the common mode
     - bench ``cal`` calibrates at 0.95 and 1.05 V at the three corners, and bisects at +-dVCM
       (15 mV) after a calibration at 1.0 V at the corners and in every sample; the errors are
       inside ``cal.residual_mv``
   * - C4
     - Pump packets that depend on the node's distance to a rail make steps unequal near the
       ends, so a programmed offset near an end can miss by more than the residual limit
     - The protocol is also run with the input held 2 mV inside each measured end. On the
       extracted layout the fine pump reached only a tenth to two fifths beyond the coarse
       clamp, so the coarse kick capacitors are smaller (5.9 um) and the ends stand further
       inside the fine pump's reach, and the pump logic is faster, so the coarse switches close
       about a nanosecond earlier at ss_cold
     - bench ``cal`` runs the protocol 2 mV inside each measured end
       (``residual_near_top_mv``, ``residual_near_bottom_mv``), at the corners, over the
       samples and, as rows of the project's own, at ff with 85 C and 1.62 V, at ff with
       -40 C and 1.95 V and at both ends of the common-mode range at ss_cold and ff_hot
       (``signoff/comparator_sky130.toml``); every other crossing once outside CI
       (``make crossings``)
   * - C5
     - With CLK parked high the trim devices see their full gate voltage, which on SG13G2
       tunnels several times the droop budget
     - The hold is run once with CLK parked low and once parked high, and the larger change is
       the droop
     - bench ``hold`` holds once with CLK parked low and once high; SG13G2 waits for issue 4

Third review
------------

A third reading, after the calibrated SKY130 comparator landed, gave five faults, four of them
serious. The issue that carries each is named where the fix is not in yet.

.. list-table::
   :header-rows: 1

   * - Id
     - Case
     - Fix in the plan
     - Run that must show it
   * - D1
     - The trim holds only with 100 pF from an ideal source on VTRIM, which no reusing chip
       provides
     - The rows hold with VTRIM driven through the pin table's output resistance and no
       capacitance beyond the block's own. The block holds 25 pF of NMOS gate from VTRIM to
       VSS under its storage plates, and the pin table asks for at most 500 Ohm, where the
       worst sample stopped improving
     - benches ``cal`` and ``hold`` drive VTRIM through 500 Ohm with no capacitor at the pin,
       so every row of ``signoff/comparator_sky130.toml`` holds that way at the corners and
       over the 40 samples; SG13G2 waits for issue 16
   * - D2
     - A plate over a switching track adds switched capacitance, and ff_hot has little energy
       margin
     - Plates only over circuits that are quiet while CAL is low
     - rows energy and energy_mc on the extracted layout. Every MiM plate stands in its own
       rows above the pump row, over nothing but the VTRIM capacitor, whose two nets never
       switch. ``tests/test_comparator_layout.py`` checks this on the drawn layout (nothing
       on diff, tap, poly, li1, met1 or met2 under a plate outside the capacitor's cell, with
       a planted met2 track that it must find), and LVS holds the capacitor's devices to
       VTRIM and VSS
   * - D3
     - At 1.62 V and the top of the common-mode range the PMOS switches are held only 0.26 V
       beyond off, and the droop reaches 36.8 mV
     - A droop row of the project's own at ff, 85 C, low supply and the top of the range; the
       common-mode range stated from what passes
     - rows droop_low_supply and droop_low_supply_mc of ``signoff/comparator_sky130.toml``
       (ff, 85 C, 1.62 V, VCM and VTRIM at 1.05 V, the top of the range now stated as 0.95 to
       1.05 V); bench ``hold`` at 85 C at every corner, supply and common-mode end in
       ``doc/comparator_sky130.rst``
   * - D4
     - The comparator's CI budget was below its own cycle count
     - 70 core-minutes per comparator, 200 in all; the cost per cycle is profiled
     - ``doc/ci_time.rst`` under ``taskset -c 0,1`` at every landing (issue 15 for the cost)
   * - D5
     - The trim-range arithmetic used a gm ratio twice too large
     - A gm ratio of 0.05 to 0.1 for 30 to 60 mV
     - rows trim_range and fine_step

Memory
------

The calibrated comparator's trip point followed the size of its last input, by up to 0.32 mV
over 40 samples, because the tail floats in reset and the input pair charges it to a level set
by the input it sees then. A switch now holds the tail at VTRIM in reset, and the project's own
rows memory and memory_mc (``signoff/comparator_sky130.toml``) hold the change of the calibrated
trip point after a cycle at +-200 mV to 0.1 mV at every corner and in every sample.
``tests/test_cal_bench.py`` plants a memory of 0.12 mV after positive inputs and one of 0.3 mV
after negative inputs on the schematic and requires each to be read within 0.02 mV.

Fourth review
-------------

The fourth review ran the extracted SKY130 comparator at the skewed process corners, at the
ends of the ranges, with mismatch at ss_cold and with another integration method, and read the
changed plan. E1 to E7 and E9 are carried by the issues named.

.. list-table::
   :header-rows: 1

   * - Id
     - Case
     - Fix in the plan
     - Run that must show it
   * - E1, E2, E4
     - Droop 1.37 mV at fs, 85 C, 1.62 V, VCM 1.05 V, and residual 4.32 mV at sf, -40 C,
       1.62 V, VCM 0.95 V, where the lever that mended ss_cold costs span at fs
     - Every non-typical process corner in the crossing grid; each row's worst grid point
       becomes a row; the near-end residual mended with a lever that keeps the span
     - ``make crossings`` over the grid, and the rows at the worst points (issue 23). The grid's
       corners are in ``benches/comparator/crossings.toml``; so far only bench ``reset`` runs
       over all of them
   * - E3, E9
     - The grid's rows and the second kit do not fit CI on two cores, and the residual carries
       about 0.4 mV of numerical spread
     - A converged reference of bench ``cal``, the cost cut against it, grid points that
       replace crossing rows
     - ``doc/ci_time.rst`` (Accuracy of bench cal, Loose pumping, tight reading, Cost against the
       budget) and the fixture ``tests/cases/cal_reference.csv`` (``comparator_reference.csv`` since
       the short form), which ``make signoff`` compares
       with every sign-off run. Bench ``cal`` pumps at the loose setting and reads at
       ``reltol=3e-5`` in restarted transients, and meets the reference at the three corners; at
       the three samples residuals after a calibration still flip by up to 0.70 mV (listed in
       ``signoff/pending``). The cost cut is not made (issue 22)
   * - E5
     - One VTRIM source serves every comparator on a signal
     - The pin table states the source limit per net and the charge per block
     - the pin table of this note and of the datasheet (issue 23)
   * - E6
     - The SG13G2 switch study is judged only where leakage shows
     - Every candidate judged also at ss, -40 C, low supply and the bottom of the range
     - the SG13G2 study (issue 16)
   * - E7
     - The redraw from primitives reopens the energy margin
     - Margin at the grid's worst point, and the grid rerun after every layout change
     - the energy row at its worst grid point (issues 23 and 11)
   * - E8
     - Bench ``cal`` read the step figures at ss_cold from a residue of the calibrated trim:
       ``mid_trim`` was reset for 200 ns after power-up, against a reset time constant of about
       100 ns, so the native offset, the steps and the span were read from a state up to a
       seventh of the calibrated trim away from mid-trim
     - ``mid_trim`` and ``coarse_down``, the stages that follow a calibration, start a
       transient of their own with TP and TN at VTRIM and RST high (from commit 749c2f9 until
       the loose-and-tight deck, a 1.2 us reset, eight time constants at the slowest grid point).
       ``fine_down`` and ``coarse_up`` take no reset and read their step against the trip point
       of the stage before
     - ``tests/test_cal_reset.py`` plants an input offset of +15 and -15 mV on the schematic at
       ss_cold: the native offset must move by the plant within 0.1 mV and every step stay
       within 0.05 mV. A copy of the deck with the old resets
       (``tests/cases/cal_short_reset.patch``) must fail it. The Monte Carlo at ss_cold and
       ff_hot (``make mc``) is in ``doc/comparator_sky130.rst``

Fifth review
------------

The fifth review costed the short form of the benches from measured cycles, ran bench cal with
40 samples at ss_cold and ff_hot on the extracted netlist, and read the changed plan. F1 to F5
are carried by the landing of the short form, the cost shortfall by ``doc/ci_time.rst``.

.. list-table::
   :header-rows: 1

   * - Id
     - Case
     - Fix in the plan
     - Run, row or test that covers it
   * - F1
     - A short-form sample costs 110 to 145 s, not 90, so a kit comes to 110 to 150
       core-minutes and two kits do not fit CI on two cores
     - Budget rebased to 110 core-minutes a kit, the 2-core shortfall recorded with measured
       minutes, bench tests cut to the stages they test
     - ``doc/ci_time.rst`` (Short form of the benches): the profile by kind of cycle, the cuts,
       the minutes of spec and faults, and ``.ci/run`` on a fresh clone on 8 cores and under
       ``taskset -c 0,1``. The locked list refuses the pending key ``ci:two_cores``, so the
       2-core shortfall stands in that note
   * - F2
     - Rows of the range cases on bench cases alone, without mismatch, would pass the three
       earlier misses that only the tt Monte Carlo caught
     - +-dVCM and the refresh stay in bench cal after the calibration from the bottom end, for
       every sample, as own rows
     - rows residual_common_move, residual_common_move_mc, residual_refresh and
       residual_refresh_mc in ``signoff/comparator_sky130.toml``; bench cases reads both again
       after each near-end calibration (row residual_near_ends)
   * - F3
     - A grid worst point of a cal figure has no bench to run on if the crossings move to
       bench cases
     - Each worst point runs the bench that decides its figure
     - benches cal, cases and hold print every figure of their rows, so a crossing row names
       the bench of its figure: the near-end crossings (residual_near_ends_low_supply,
       residual_near_ends_fast_cold) run on bench cases, and the droop's on bench hold. The
       grid rows themselves come with issue 23
   * - F4
     - A drive stopped when a cycle moves little leaves each end 0.13 to 0.18 mV short
     - The drives stay at 64 coarse cycles
     - benches cal and cases drive 64 coarse cycles from mid-trim (``coarse_up`` and ``to_top``
       together in cal), and ``tests/accuracy.py`` compares trip_top_mv and trip_bottom_mv of
       both with the converged reference on every sign-off run
   * - F5
     - The pending list drifts from the characterisation between landings
     - Each landing that changes a circuit, layout or bench adds
       corners:NAME:characterisation naming its commit
     - the row ``corners:comparator_sky130:characterisation`` in ``signoff/pending``
