CI time
=======

Each landing records the wall time of ``.ci/run`` per configuration, faults included.

.. list-table::
   :header-rows: 1

   * - Landing
     - Machine
     - Configuration
     - Minutes
   * - skeleton and comparator schematic (commit after caf4729)
     - 8 cores
     - comparator_sky130 (no layout or bench yet, so no simulation ran)
     - 0.4 for the whole of ``.ci/run``, setup and pytest included
   * - SKY130 comparator layout and bench cal (commit 5b8688e)
     - 8 cores
     - comparator_sky130: drc, lvs, pex and 43 runs of bench cal (0.8 of signoff run)
     - 2.1 for the whole of ``.ci/run``, with 1.0 of pytest (11 cal-bench tests on the schematic)
   * - SKY130 comparator layout and bench cal (commit 5b8688e)
     - 2 cores (the same machine under taskset)
     - comparator_sky130: drc, lvs, pex and 43 runs of bench cal (2.3 of signoff run)
     - 3.8 for the whole of ``.ci/run``, with 1.2 of pytest
   * - calibrated SKY130 comparator, benches cal and hold, three faults (commit bd531d3)
     - 8 cores
     - comparator_sky130: drc, lvs, pex, 43 runs of bench cal (about 2.5 min each on the extracted
       netlist), 43 runs of bench hold and three faults, ``signoff run`` on the working tree
       before commit bd531d3: spec 22.4, faults 7.8, 31 in all
     - pytest 6.5 (six cal-bench and four hold-bench simulations, MiM sign-off checks); the whole
       of ``.ci/run`` on the landing commit is in the landing note
   * - calibrated SKY130 comparator (commit bd531d3), estimate
     - 2 cores
     - about 140 core-minutes of simulation in signoff run, so about 70
     - about 80 for the whole of ``.ci/run``, over the 60 minutes of the plan; not measured
   * - calibrated SKY130 comparator, shielded core, storage capacitors on VTRIM (this landing)
     - 8 cores
     - comparator_sky130: drc, lvs, pex, 43 runs of bench cal (about 4 min each, eight at a
       time), 43 runs of bench hold and three faults,
       ``signoff run`` on the working tree before the commit: spec 19.7, faults 6.9
     - pytest about 9 (seven cal-bench and four hold-bench simulations, three at a time)
   * - calibrated SKY130 comparator, shielded core, storage capacitors on VTRIM (commit 1a149f2)
     - 2 cores (the same machine under ``taskset -c 0,1``)
     - comparator_sky130: spec 65.6 (43 cal runs at about 3 min each, two at a time, and 43 hold
       runs), faults 11.4
     - 86.3 for the whole of ``.ci/run`` on a fresh clone with an empty HOME, pytest 9.0 and
       setup included: over the 60 minutes of the plan

   * - SKY130 comparator without the tail's memory (this landing)
     - 8 cores
     - comparator_sky130: drc, lvs, pex, 43 runs of bench cal with the two memory stages (about
       52 cycles more each), 43 runs of bench hold and three faults, ``signoff run`` on the
       working tree before the commit, with pytest's cal-bench runs beside it for its first
       8 minutes: spec 20.5
     - pytest about 8 for the cal bench alone (eight simulations, three at a time); the whole of
       ``.ci/run`` on the landing commit, on 8 cores and under ``taskset -c 0,1``, is in the
       landing note
   * - SKY130 comparator without the tail's memory (commits 90dd5c3 and a82f586)
     - 8 cores and 2 cores (``taskset -c 0,1``)
     - the whole of ``.ci/run`` on fresh clones with an empty HOME
     - 33.0 on 8 cores (a82f586); 86.1 on 2 cores (90dd5c3: pytest 8.8, spec 66.0, faults 10.9)
   * - trim held at 1.62 V, VTRIM through 1 kOhm (this landing)
     - 8 cores
     - comparator_sky130: drc, lvs, pex, 43 runs of bench cal, 43 runs of bench hold and 41 runs
       of it at 1.62 V (the low-supply rows), three faults; ``signoff run`` on the working tree
       before commit 45129cf, with pytest beside it for its first 8 minutes: spec 22.8, faults 7.1
     - pytest 8.4 beside that run (eight cal-bench and four hold-bench simulations)
   * - trim held at 1.62 V, VTRIM through 1 kOhm (commit 45129cf)
     - 6 cores (``taskset -c 2-7``), beside a 2-core run of the same commit
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 6.5, spec 24.9,
       faults 7.1 (its verdict failed on two pending keys that the lock refuses, renamed or
       dropped in the next commit, which changes no simulation)
     - 38 on 6 cores
   * - trim held at 1.62 V, VTRIM through 1 kOhm (commit 45129cf)
     - 2 cores (``taskset -c 0,1``), beside the 6-core run above
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 8.6, spec 74.6,
       faults 11.2 (the same two pending keys failed its verdict)
     - 94: over the 60 minutes of the plan and within the 100 of the budget table
   * - trim held at 1.62 V, VTRIM through 1 kOhm (commit beb920b)
     - 6 cores (``taskset -c 2-7``)
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 6.9, spec 25.4,
       faults 7.1
     - 39
   * - VTRIM capacitor, VTRIM through 500 Ohm (commit be63310)
     - 6 cores (``taskset -c 2-7``), beside a 2-core run of the same commit
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 7.8, spec 28.5,
       faults 8.0
     - 44.9
   * - VTRIM capacitor, VTRIM through 500 Ohm (commit be63310)
     - 2 cores (``taskset -c 0,1``), beside the 6-core run above and single ``signoff sim`` runs
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 10.6, spec 86.8,
       faults 13.6 (its verdict failed only on pending rows that commit 075b9e9 set right)
     - 111.5, an upper figure because other runs shared the machine: over the 100 of the budget
       table and close to CI's hard 120
   * - faster pump logic, lower coarse clamp, crossing rows (commit b5fe53d)
     - 6 cores (``taskset -c 2-7``), beside a 2-core run of the same commit
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 7.4, spec 31.5 (49 cal
       runs, six of them for the crossing rows, and 84 hold runs), faults 8.8 (its verdict failed
       on two pending rows that the next commit sets right)
     - 48.1
   * - faster pump logic, lower coarse clamp, crossing rows (commit b5fe53d)
     - 2 cores (``taskset -c 0,1``), beside the 6-core runs of b5fe53d and 935ef21 and single
       ``signoff sim`` runs
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 10.1, spec 93.2,
       faults 12.1 (the same two pending rows failed its verdict)
     - 115.8, an upper figure because other runs shared the machine: over the 100 of the budget
       table, and 5 minutes under CI's hard 120
   * - pending rows and figures, bench tests on values.csv (commit 935ef21)
     - 6 cores (``taskset -c 2-7``), beside the 2-core run above
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 7.3, spec 31.0,
       faults 8.1; SIGNOFF OPEN
     - 46.7
   * - bench cal with full resets before the step stages (commit 0756528)
     - 2 cores (``taskset -c 0,1``), beside Monte Carlo and crossing runs on six cores and then
       the 6-core run below
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 13.1 (with
       the six ss_cold runs of ``tests/test_cal_reset.py``), spec 108.5, faults 14.8;
       SIGNOFF OPEN, exit 0
     - 136.9, an upper figure because the other six cores were busy throughout: over CI's hard
       120 and the budget table's 100
   * - bench cal with full resets before the step stages (commit 4b14019)
     - 6 cores (``taskset -c 2-7``), beside the 2-core run above for its first 45 minutes
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 9.5, spec 36.3,
       faults 9.4; SIGNOFF OPEN, exit 0, and it printed signoff/pending
     - 55.8
   * - bench cal with full resets before the step stages (commit 4565243)
     - 8 cores, nothing else running
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 10.6, spec 29.8,
       faults 9.2; SIGNOFF OPEN, exit 0, and it printed signoff/pending
     - 50.2
   * - decision-time change (commit a5999cb)
     - 8 cores, beside the Monte Carlo at ss_cold and ff_hot and the crossing grid
     - ``signoff run`` on the working tree before the commit: spec 59.4, faults 21.2, upper
       figures because the other runs shared the cores. The 2-core record was not made in this
       landing: the deck's cycles and the design's device count are unchanged, so it stands
       where 0756528 left it
     - not measured for the whole of ``.ci/run`` here (next row)
   * - decision-time change (the sources of commit a5999cb, committed before under another name)
     - 8 cores, nothing else running
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 10.8, spec 31.1,
       faults 10.3; SIGNOFF OPEN, exit 0, and it printed signoff/pending
     - 52.8
   * - bench cal's converged reference and stop check (this landing)
     - 8 cores, beside pytest for its first 15.5 minutes and nothing else
     - ``make signoff`` on the working tree before the commit: spec 33.6, faults 9.7; the
       accuracy check reads the logs and adds no simulation. pytest alone beside it took 15.5
       (160 passed, 2 xfailed; ``tests/test_cal_stops.py`` adds two cut cal runs of about 25 s).
       The 2-core record was not made in this landing: the deck's figures and cycles are
       unchanged, so it stands where 0756528 left it (136.9, over CI's hard 120)
     - the whole of ``.ci/run`` on the landing commit is in the landing note
   * - loose pumping, tight reading (this landing)
     - 8 cores, beside pytest for its first 15 minutes and single ladder and Monte Carlo runs
       throughout
     - ``make signoff`` on the working tree before the commit: spec 39.9, faults 13.4, upper
       figures because of the runs beside it; pytest 15.1 beside it (166 passed, the listed span case xfailed, and the planted-memory case
       listed before passed, so its mark and row went)
     - the whole of ``.ci/run`` on the landing commit, under ``taskset -c 0,1`` with nothing else
       running, is in the landing note
   * - short form of the benches (commit de9aa64)
     - 8 cores, nothing else running until the faults, during which two single-core deck
       comparisons ran on idle cores
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: pytest 6.4 (244 passed, 1
       xfailed), spec 46.3, faults 11.1; 401 CPU minutes in all (``/usr/bin/time``). SIGNOFF OPEN;
       the accuracy check failed on sample 7's power-up residual, which commit 2dd6865 lists
     - 64.4: over the issue's 30
   * - short form of the benches (commit 2dd6865)
     - 2 cores (``taskset -c 0,1``), with single-core ngspice runs on cores 2 and 3 for the
       first 20 minutes and nothing else after
     - the whole of ``.ci/run`` on a fresh clone with an empty HOME: setup and layout 1.1, pytest
       9.4 (244 passed, 1 xfailed), then spec. At 120 minutes every one of the 43 cal runs had
       ended (about 4.8 minutes each, two at a time) and 74 of the 84 hold runs; the 8 runs of
       bench ``cases`` and the faults (3 cal runs, 2 hold runs and three builds) had not started,
       and the run was stopped there, at the end of the session that made it
     - past CI's hard 120; about 155 projected from the measured runs (cases about 20 minutes,
       faults about 13). The specification's 60 and the issue's 75 are not met

Each cal run simulates about 990 clock cycles with tight tolerances (``trtol=1``,
``reltol=3e-4``), which the trip point needs at a 100 ps print step. The 40 mismatch samples of
bench cal are most of the time. Since this landing a sample skips the two calibrations at the
ends of the common-mode range (about 200 cycles), and a calibrated stage's bisection probes the
held input +-4 mV before halving, which takes 13 decisions instead of 18. A tt cal run alone took
207 s. At ``reltol=1e-3`` it took 140 s with the figures within 0.04 mV and 0.04 ns (hand runs),
but that setting is not used yet, because the deck's check against a 2 ps step was not repeated
for it. The two-core budget needs about a third less simulation than this landing runs.

Every device costs simulation time. The VTRIM capacitor drawn as 92 gates of 9.0/4.0 um made the
power-up case of one sample take 41 s against 27 s with an ideal 25 pF in its place (ngspice
runs of a cut copy of the deck, side by side), so it is drawn as four gates of 97/8.5 um.

Profile of one cal run
----------------------

We profiled the tt run of bench ``cal`` of commit b5fe53d, once on the extracted netlist (the
CI run's deck, run again alone with ngspice under signoff's init) and once on the schematic
(``signoff sim tests/cases/cal_bench.toml cal --schematic --corner tt`` with a copy of the deck).
The copy prints ngspice's ``rusage trantime``, ``tranpoints``, ``traniter`` and ``rejected`` at
the end of every stage. The extracted run took 239 s of transient time for about 1150 cycles and
204,000 time points, and the schematic run 139 s for 184,000 points. Seconds per cycle by kind
of cycle, extracted (schematic):

.. list-table::
   :header-rows: 1

   * - Kind of cycle
     - Stages
     - Time points per cycle
     - Seconds per cycle
   * - pumping, CAL high
     - power_up, to_top, from_top, to_bottom, from_bottom, common_low, common_high,
       near_top, near_bottom
     - 160 to 240 (140 to 210)
     - 0.22 to 0.27 (0.10 to 0.16)
   * - bisection after pumping, CAL low
     - memory_up, memory_down, common_up, common_down, decision time and energy
     - 145 to 160 (130 to 140)
     - 0.16 to 0.17 (0.10 to 0.11)
   * - reset with RST high, then bisection
     - mid_trim, fine_down, coarse_up, coarse_down
     - 85 to 92 (73 to 88)
     - 0.086 to 0.099 (0.051 to 0.062)

The pumping stages are about 850 of the 1150 cycles and 200 of the 239 s. Their edges (the pump
logic, the kicks and the shares) take the step down to about 40 ps, against the 100 ps print
step. A time point costs about 1.2 ms on the extracted netlist and 0.75 ms on the schematic, so
the extracted wiring nearly doubles the cost of each point, while the number of points is
nearly the same. An ``option reltol`` given between two stops of the one transient did not take
effect (a cut copy of sample 8 read the same figures as without it), so a tolerance can change
only for the whole transient, or for stages moved into transients of their own with ``reset``
and ``.ic`` of TP and TN.


Resets before the step stages
-----------------------------

Commit ea64543 holds RST for 120 cycles (1.2 us) before ``mid_trim`` and ``coarse_down``
instead of 20, and none before ``fine_down`` and ``coarse_up``, which had 20 each. That is 160
reset cycles more in every cal run, corner or sample, on top of about 1150. A reset cycle with
CLK parked low is the cheapest kind, because nothing switches and the step grows to the deck's
1 ns. The tt run of the extracted netlist took 402.7 s with the deck before (commit c04bf5c) and
409.2 s with the mended deck, side by side on one core each of a machine loaded with eight
Monte Carlo runs (``signoff sim`` of a copy of the configuration with the deck as a variable).
That is 6.5 s or 1.6 % more, about 0.04 s a reset cycle, so the 49 cal runs of a
``signoff run`` grow by about 5 core-minutes. ``tests/test_cal_reset.py`` adds six cal runs on the
schematic at ss_cold, cut to six stages, about 80 s of pytest's wall time at three at a time.

The 2-core record of this landing, 136.9 minutes with the other six cores busy, is past CI's
hard 120. The record of b5fe53d was 115.8 minutes beside lighter runs, and the fourth review
read 150 minutes for c04bf5c beside its own simulations. Issue 22 cuts the deck's cost; until
then a CI machine of two cores would not finish this project's ``.ci/run``.


Accuracy of bench cal
---------------------

Issue 22 asks for a converged reference of every figure of bench ``cal``, and for the deck's cost
to be cut against it. This landing sets the reference and compares the sign-off deck with it on
every run; it does not cut the deck's cost, which stays over the budget (Cost against the
budget, below).

**Runs.** ``signoff sim`` of a copy of ``signoff/comparator_sky130.toml`` whose cal deck was cut to
``mid_trim`` left the deck of each case: tt, ss_cold and ff_hot, and samples 23, 3 and 7 of the
project's seeds at tt, the three largest native offsets of the 40 (-22.55, +22.29 and +20.78 mV).
``python3 benches/comparator/ladder.py deck`` copied each with one setting's tolerances and the cut
taken out, and ngspice ran the copies under signoff's init, one core each, eight at a time, on the
extracted netlist of commit 93181c1, whose circuit and deck this landing keeps but for the deck's
stop check and closing cycles (Stops, below), which read every figure of the tt run identically.
Seconds are CPU seconds of ngspice (``/usr/bin/time``, or read from ``ps`` within 20 s of the end
where marked ~), on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - reltol, trtol, largest step
     - CPU seconds, tt (the six cases)
   * - S0, the sign-off deck (ngspice's default solver, Sparse 1.3)
     - 3e-4, 1, 1 ns
     - 284 (241 to 295)
   * - K0, S0 with ``.option klu`` (not taken)
     - 3e-4, 1, 1 ns
     - 258 (191 to 269)
   * - R2
     - 3e-5, 0.5, 0.2 ns
     - ~710 (601 to ~724)
   * - R3, the reference
     - 1e-5, 0.25, 0.1 ns
     - ~1272 (~987 to ~1272)
   * - R3/16: R3 with 16 bisection steps instead of 14
     - 1e-5, 0.25, 0.1 ns
     - 1324 (1103 to 1324, five cases; ss_cold aborted)
   * - G3: R3 with ``method=gear``
     - 1e-5, 0.25, 0.1 ns
     - 1735 (1386 to 1735)

Every setting tighter than R3 that was tried ends in ``Timestep too small`` at a source's branch
current (``vclockin``, ``eminus``, ``vss``) at one of the deck's stop times, 0.09 to 3.1 us into
the run: reltol 3e-6 with trtol 0.125 at 50 ps and at 100 ps (all six cases), reltol 3e-6 with
trtol 0.25 at 50 ps and at 100 ps, reltol 1e-5 with trtol 0.125 at 50 ps and at 100 ps, and
reltol 1e-5 with trtol 0.25 at 50 ps (sample 7, and tt where it was run). R3/16 ended the same
way at ss_cold (3.09 us) and ran through elsewhere. So R3 is the tightest setting that the deck
runs through in every case.

**Stops.** Before this landing, a run aborted by ``Timestep too small`` went on: the deck's next
``resume`` started a new transient from 0, and the run printed figures and exited 0 (signoff voids
such a run from its log, but plain ngspice runs such as these do not). The deck now counts every
transient that ends more than 1 ps short of the time it was stopped for, and a run with any prints
no figure and quits. The check found a second fault at once: ``tran_stop`` covered the stages but
not the 20 closing cycles of decision time and energy, so a run without a restart (a cut stage
list; every full run restarts for the refresh stages) read its energy over a cut window: 74.5 fJ
instead of 237.9 fJ in the mid_trim cut runs at tt of this landing. ``tran_stop`` now counts them.
The tt deck of S0 with KLU, with and without the check and the new ``tran_stop`` (full stage list,
extracted netlist), printed identical figures, and with the check the setting reltol 3e-6, trtol
0.125 and 50 ps printed none after 607 short stops. ``tests/test_cal_stops.py`` runs a cut deck
with and without the deliberate test bug ``tests/cases/cal_short_stop.patch`` (``tran_stop`` as
before).

**How far the figures move** between two settings (the largest move of a trip-point figure in
mV, and the relative moves of decision time and energy):

.. list-table::
   :header-rows: 1

   * - Case
     - R2 to R3
     - R3 to R3/16
     - R3 to G3
     - S0 to R3
   * - tt
     - 0.016, 0.14 %, 0.02 %
     - 0.006, 0.01 %, 0.00 %
     - 0.016, 0.06 %, 0.05 %
     - 0.122 (trip_top), 1.23 %, 0.04 %
   * - ss_cold
     - 0.049 (trip_top), 0.28 %, 0.01 %
     - aborted
     - 0.016, 0.04 %, 0.05 %
     - 0.195 (trip_top), 0.76 %, 0.11 %
   * - ff_hot
     - 0.000, 0.16 %, 0.09 %
     - 0.009, 0.01 %, 0.00 %
     - 0.000, 0.06 %, 0.07 %
     - 0.293 (trip_bottom), 1.57 %, 0.74 %
   * - sample 23
     - 0.031, 0.10 %, 0.04 %
     - 0.014, 0.03 %, 0.01 %
     - 0.031, 0.02 %, 0.05 %
     - 0.547 (residual_common_down), 0.79 %, 0.11 %
   * - sample 3
     - 0.031, 0.07 %, 0.01 %
     - 0.014, 0.03 %, 0.01 %
     - 0.024, 0.01 %, 0.06 %
     - 0.171 (trip_top), 0.87 %, 0.05 %
   * - sample 7
     - 0.016, 0.03 %, 0.01 %
     - 0.012, 0.01 %, 0.00 %
     - 0.703 (residual_near_bottom), 0.05 %, 0.06 %
     - 0.203 (residual_refresh_up), 1.05 %, 0.13 %

``python3 benches/comparator/ladder.py table FOLDER FOLDER -- CASE ...`` prints these lines from
the runs' logs, and fails on a run that aborted.

**What converges.** Decision time and energy move by less than 0.3 % from R2 to R3 and agree with
G3 within 0.1 %. The bisection resolves 0.0244 mV, or 0.0156 mV inside its +-4 mV window, so a trip
point that moves by one step already meets or passes the issue's 0.02 mV. From R2 to R3 every
trip-point figure moved by at most 0.031 mV but trip_top at ss_cold, which moved by two steps
(0.049 mV): by the issue's bar only tt, ff_hot and sample 7 converge on that pair. R3/16 reads with
four times the resolution and moved every figure, those after a calibration included, by at most
0.014 mV in the five cases where it ran through, so at R3 the reading's resolution is what bounds
the figures and not the tolerances.

**What can flip.** A figure read after a calibration (the residuals, the memory, the refresh and
common-mode cases) depends on the calibration loop's last decisions. The loop holds the input
within a step of the trip point by design, so those decisions are marginal, and a change of the
numerics can flip one, which leaves the trim a fine step (0.3 to 0.5 mV) elsewhere. R3 and G3,
the same tolerances with two integrators, agree within one bisection step in every figure but
one: sample 7's residual after the calibration near the bottom end, 0.242 mV with R3 and
0.945 mV with G3. The fixture holds R3's value, and a run at any setting can read such a figure a
flip away from it, so the residual rows need about a fine step of margin, as the fourth review's
0.4 mV of spread (design review E9) showed.

**The reference** is R3, written to ``tests/cases/cal_reference.csv`` (replaced by
``tests/cases/comparator_reference.csv`` with the short form) by ``python3
benches/comparator/ladder.py fixture``. ``make signoff`` runs ``tests/accuracy.py`` after
``signoff run`` on the logs of the six cases (trip-point figures within 0.05 mV, decision time
within 3 %, energy within 1 %); a case with a figure outside stands in signoff/pending as
tests:accuracy.py:CASE and does not fail CI, and a listed case with none outside fails it.

**The sign-off deck against the reference.** S0 reads decision time 0.8 to 1.6 % short and
energy within 0.8 %, inside the tolerances. Its trip-point figures miss in every case: the ends
of the trim and the span by 0.07 to 0.29 mV, and the figures after a calibration by up to
0.55 mV. Sample 23 reads a memory of 0.102 mV, over the row, where R3 reads 0.023 mV and G3
0.008 mV. KLU (K0) took 9 to 27 % less CPU per run and lay as far from R3 as S0, moving S0's
figures by at most 0.33 mV (ff_hot's residual near the top end, after a calibration) and the
rest by at most 0.05 mV. It is not taken: in this landing's pytest run with it, two of the bench
tests' schematic runs aborted with ``Timestep too small`` (the unbracketed run at tt, 0.237 us,
and the +15 mV run of ``tests/test_cal_reset.py`` at ss_cold, 1.155 us), which Sparse runs
through.

**A tighter deck.** R2 reads every figure of the six cases within the tolerances of R3, at 2.5
times the CPU time of S0; R3 costs 4.5 times. Read whole at R2, the comparator's spec would take
about 2.5 times its minutes, so the deck was split instead (next section).

Loose pumping, tight reading
----------------------------

Since this landing bench ``cal`` runs two settings. The cycles that only move the trim (the
resets, and every stage of more than 16 pump or reset cycles: power-up, the drives to the ends,
the calibrations from the ends, near the ends and at the common-mode ends) run at the loose
setting, reltol 3e-4 and trtol 1 with a 1 ns step, as the whole deck did before. At the first
test of such a stage the deck starts a new transient from ``.ic`` of TP, TN and TRIM at the
tight setting, and every bisection, single pump step, memory stage, refresh, and the closing
decision-time and energy cycles run there, until the next stage that moves the trim restarts at
the loose setting. ``mid_trim`` and ``coarse_down`` now start a transient of their own with TP
and TN at VTRIM and RST high, in place of their 1.2 us resets, which leaves no calibrated trim
on the nodes at any corner and saves 240 reset cycles per run.

We chose the two settings on the six cases of the reference, ngspice under signoff's init, one
core each and eight runs at a time, on the extracted netlist of commit 4a6a05b (the folders of
its sign-off run, with the deck spliced in as signoff writes it). CPU seconds are from
``/usr/bin/time``; the moves are the largest distance from R3 of a figure read without a
calibration before it (the trim ends, span, steps, native offset and memory), of a figure read
after one (the residuals), and of decision time and energy.

.. list-table::
   :header-rows: 1

   * - Deck (loose; tight)
     - CPU seconds, tt, ss_cold, ff_hot, samples 23, 3, 7
     - Largest move from R3: read, after a calibration (mV), at the corners and at the samples
     - Decision time, energy
   * - S0, the deck before (3e-4, 1, 1 ns throughout)
     - 278, 299, 275, 239, 217, 214
     - 0.12 to 0.29 and 0.03 to 0.11; 0.07 to 0.20 and 0.13 to 0.55
     - -0.8 to -1.6 %, within 0.8 %
   * - 3e-4, 1, 1 ns; 1e-4, 1, 1 ns
     - 310, 318, 289, 247, 242, 254
     - 0.02 to 0.15 and 0.02 to 0.08; 0.02 to 0.05 and 0.17 to 0.69
     - -0.4 to -0.8 %, within 0.5 %
   * - 3e-4, 1, 1 ns; 5e-5, 1, 1 ns
     - 290, 309, 277, 239 (samples 3 and 7 not run)
     - 0.04 to 0.12 and 0.06 to 0.67; 0.10 and 0.44
     - -0.3 to -0.6 %, within 0.3 %
   * - **3e-4, 1, 1 ns; 3e-5, 1, 1 ns (taken)**
     - 303, 323, 293, 260; 269 and 273 for samples 3 and 7, which ran beside a sign-off run on
       an overloaded machine
     - 0.02 to 0.05 and 0.02 to 0.05; 0.05 and 0.13 to 0.70
     - -0.2 to -0.3 %, within 0.2 %
   * - 3e-4, 1, 1 ns; 3e-5, 1, 0.5 ns
     - 356, 372, 329, 293, 282, 281
     - 0.04 to 0.05 and 0.02 to 0.05; 0.02 to 0.05 and 0.13 to 0.69
     - -0.15 to -0.45 %, within 0.4 %
   * - 1e-3, 1, 1 ns; 3e-5, 1, 0.5 ns
     - 251, 265, 249, 218, 209, 213
     - 0.02 to 0.07 and 0.61 to 0.72; 0.02 to 0.05 and 0.61 to 0.72
     - -0.1 to -0.4 %, within 0.4 %

The deck taken reads every figure at tt, ss_cold and ff_hot within the tolerances of R3, and
every figure at the samples that no calibration precedes, the memory included (sample 23:
MEMORY23 mV, against 0.023 at R3 and 0.102 at S0). At the samples, residuals after a calibration
stand up to 0.70 mV from R3, the size of R3 against G3 at sample 7: the calibration loop's last
decisions are marginal, and any change of the numerics can leave the trim a step or two
elsewhere (What can flip, above). The same figures at the three corners moved by at most
0.05 mV. Pumping at reltol 1e-3 is not enough: it costs 10 % less than S0, but the calibrations
near the ends read their residuals 0.6 to 0.7 mV high in all six cases, corners included, which
is an error of the pumps and not a flip. The tight reading costs 6 to 9 % more per run than S0
(the four cases that ran under the same load as S0), after the 240 reset cycles it saves.

Cost against the budget
-----------------------

comparator_sky130's spec and faults took about 210 core-minutes against the budget's 70 (Budgets
in the plan) before this landing, and the loose-and-tight deck adds 6 to 9 % to every cal run, so
about 225 now. The working-tree ``make signoff`` of this landing took 40 minutes of spec on 8
cores, with pytest and a Monte Carlo beside it. The cut that the issue asks for is not in the
tolerances, the solver or the pumping setting:

- Reading at the tolerance that the reference asks for costs 2.5 to 5 times S0 per cycle when
  the whole deck runs there (R2, R3), and 6 to 9 % of a run when only the readings do.
- Pumping at reltol 1e-3 saves 10 % and misreads the calibrations near the ends by 0.6 to
  0.7 mV (above). KLU saves 9 to 27 % and aborts two schematic runs that Sparse runs through.
- The time points are where the circuit switches. A cut copy of the tt deck (``power_up`` and
  ``mid_trim``, extracted netlist, S0, 35 s of CPU for 22,638 points) takes 157 points per
  clocked cycle, 70 of them in the 2 ns after the rising clock edge and 60 in the 2.5 ns after
  the falling one, where the latch regenerates and the pumps kick and share, and 30 per cycle
  with the clock parked, 19 of those at the parked clock source's breakpoints. Removing those
  breakpoints would save about 20 points in each of the 120 to 160 parked cycles a run now has,
  1 to 2 % of its points.

The minutes are in the number of cycles and runs: 43 full runs for the 40 samples and three
corners, each with five or seven 64-cycle calibrations, two 63-cycle drives to the ends and
18 or 20 bisections, plus 6 crossing runs and the faults' 6 cal runs. Every one is a case of the
specification, so the budget needs fewer runs (the grid worst points replacing crossing rows,
issue 23) or fewer cycles per case than the protocol has, and issue 22 stays open with that
shortfall.

Short form of the benches
-------------------------

Since this landing CI runs the short form of the calibration benches. Bench ``cal`` keeps the
cases of the locked rows and, after the calibration from the bottom end, the common-mode move and
the refresh, which have rows of their own. Bench ``cases`` holds the calibrations 2 mV inside
each end, each followed by the common-mode move and the refresh, and the protocol at the ends of
the common-mode range. Both include ``benches/comparator/sequence.inc``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Clock cycles a run
   * - cal
     - 43: tt, ss_cold, ff_hot and 40 samples at tt; 3 more for the fault on residual_offset
     - 639 (about 1000 before)
   * - cases
     - 8: the three corners at VCM 0.95 and 1.05 V, and the two crossing points at ff_hot
     - 590
   * - hold
     - 84: droop and droop_low_supply with their 40 samples; 2 more for the faults on
       droop_low_supply
     - 70 clocked cycles (85 before), then four holds of 100 us

**Profile.** A copy of the tt run of each bench, with the CPU time of ngspice printed after every
stage (``/proc`` of the ngspice process, read through ``shell``), ran on the extracted netlist
of this landing beside the reference runs below, nine to fourteen runs on 8 cores. Its 416 s are
1.4 times the 293 s of the same run beside only one other (Cost, below), so the shares are what
the table is for.

.. list-table::
   :header-rows: 1

   * - Stages of bench cal (tt)
     - Cycles
     - CPU s
     - Share
   * - power_up
     - 49 reset, 64 pumping, 11 decisions
     - 64.9
     - 16 %
   * - memory_up, memory_down
     - 22 priming cycles, 22 decisions
     - 32.8
     - 8 %
   * - mid_trim, fine_up, fine_down, coarse_up, coarse_down
     - 4 single steps, 59 decisions
     - 46.9
     - 11 %
   * - to_top, to_bottom
     - 126 pumping, 32 decisions
     - 108.4
     - 26 %
   * - from_top, from_bottom
     - 128 pumping, 22 decisions
     - 104.5
     - 25 %
   * - common_up, common_down
     - 8 settling, 22 decisions
     - 15.0
     - 4 %
   * - refresh_up, refresh_down
     - 16 pumping, 22 decisions
     - 31.2
     - 7 %
   * - decision time and energy
     - 22
     - 11.4
     - 3 %
   * - model load, operating point, first cycle
     - 1
     - 1.1
     - 0.3 %

By kind, a pumping cycle at the loose setting cost 0.64 to 0.69 s here, a decision at the tight
setting 0.55 to 0.67 s (a restart included), a reset cycle with the clock parked about 0.29 s and
a cycle of decision time and energy 0.52 s. The loose setting saves little per cycle, because
the time points are where the latch regenerates and the pumps kick, which both settings
resolve. The cases of the locked rows (power-up, mid-trim and steps, drives, calibrations from
the ends, decision time and energy) are 81 % of a cal run, and the own rows' memory, common-mode
and refresh stages 19 %. A run of bench ``cases`` at tt and VCM 0.95 V took 431 s in the same
conditions, 60 % of it in its four 64-cycle runs (protocol, two drives) and the two near-end
calibrations.

**Cuts made.**

- The near-end calibrations and the common-mode ends left bench ``cal``: about 360 cycles in
  each of its 43 runs, now in 8 runs of bench ``cases``.
- Every bisection whose trip point can be guessed probes the guess +-4 mV first. A calibrated
  stage takes 11 decisions (13 in the deck before, 16 in a plain bisection of the bracket),
  a single pump step 11 to 13.
- Bench ``hold`` resets the trim for 50 ns instead of 200 ns before its drive, 15 of its 85
  clocked cycles. TP and TN start at VTRIM from ``.ic``, and every droop figure at tt and ff_hot
  read within 0.02 % of the longer reset (``signoff sim`` of both decks on the extracted
  netlist). The drive before the holds runs with a 1 ns step (100 ps before), 18 s to 12 s a
  run on a quiet machine with identical figures.
- The storage-capacitor fault runs droop_low_supply, one hold run at ff_hot, instead of
  fine_step, three cal runs. A quarter of the capacitance droops four times as far (0.48 mV at
  that point), past the row's 1 mV.
- pytest's bench tests run the stages they test: one full run of each bench, the others cut
  to two to seven stages, three at a time from one queue.

**Cuts not made.**

- The drives stay at 64 coarse cycles (design review F4). The power-up reset stays at 49
  cycles, five time constants of the reset path at ss_cold, as the protocol asks; it is 3 % of a
  run.
- One decision less per bisection (13 halvings instead of 14) would save about 16 decisions a
  run, and a 1 mV window for the memory stages 8 cycles more, together about 4 %. Each leaves a
  trip point quantised to 31 uV, so a step, the difference of two trip points, could be 31 uV
  off before any numerical error, against the reference's 0.05 mV. The drives and the fine and
  coarse steps of this landing already stand 0.049 mV from the reference at ss_cold and ff_hot.
- Every own row still runs in CI (memory_mc and the ``_mc`` rows of the common-mode move and
  the refresh need the memory, common-mode and refresh stages in every sample), and the hold's
  84 runs are the locked droop rows and the own low-supply rows with their samples.

**Cost.** The 8-core ``.ci/run`` of commit de9aa64 spent 46.3 minutes in spec and 11.1 in
faults, about 460 core-minutes of wall time with every core busy, and 401 CPU minutes in all,
pytest included. A cal run took about 7 minutes there, eight at a time. That is the budget's 110
core-minutes four times over, and the machine is slower than the one that measured the figures
of the plan. The deck of commit 3e3e555 cut to ``power_up`` and ``mid_trim``, which the profile
of b5fe53d put at 35 s, took 58 s here, and CPU seconds moved by up to half with the load on the
other cores, so only runs side by side compare. Side by side on two otherwise idle cores, the
tt run of bench ``cal`` took about 450 CPU s with the deck of 3e3e555 and 293 s with this one
(stage by stage the two cost about the same, ``to_top`` 34 s against 39 s and ``from_top`` 35 s
against 33 s, and the saving is in the stages that moved to bench ``cases``), so each cal run
costs about 35 % less, and the spec run
needs 43 of them, 8 runs of bench ``cases`` (each about the cost of a cal run) and 84 short hold
runs.

Under ``taskset -c 0,1`` a cal run took about 4.8 minutes (290 s of CPU), against about 7
minutes eight at a time, so the spec and faults come to about 290 core-minutes there (the
2-core record above), and the 460 of the 8-core run include the machine's slowing with every
core busy.

At the measured cost, the locked cases alone (81 % of a cal run, 43 runs) take about 170
core-minutes at the 2-core speed and 240 at the 8-core one, so no cut that keeps every case and the reference's tolerances
brings spec and faults to 110 core-minutes here. The 2-core record is below: the locked list
does not permit the pending key ``ci:two_cores`` that the issue names (``signoff lock``: "1
pending rows are not on the locked list"), so the shortfall stands here and in the landing's
closing note.

Accuracy of the benches
-----------------------

The converged reference now covers both benches: R3 (reltol 1e-5, trtol 0.25, 0.1 ns, for the
pumping and the reading alike) on the new stage lists, bench ``cal`` at tt, ss_cold, ff_hot and
samples 23, 3 and 7 of the project's seeds at tt, bench ``cases`` at the three corners with VCM
at 0.95 and 1.05 V. ``signoff sim`` of copies of both decks cut to ``mid_trim`` left each case's
folder on the extracted netlist of this landing; ``python3 benches/comparator/ladder.py deck``
set R3 and the full stage list, and ngspice ran the twelve decks under signoff's init, one core
each (1506 to 1636 CPU s a cal run and 1453 to 1541 a cases run, on a loaded machine).
``ladder.py fixture`` wrote ``tests/cases/comparator_reference.csv``.

The sign-off deck against it (``tests/accuracy.py``, runs of ``signoff sim`` and of a sign-off
run of this landing on its extracted netlist):

- Bench cal at tt, ss_cold, ff_hot and sample 3: every figure within the tolerances, the
  residuals included. The largest moves are trip_top_mv and span_mv at ss_cold and ff_hot,
  0.049 mV (two steps of the bisection's 24 uV), decision time 0.3 % and energy 0.15 %.
  Samples 23 and 7 are compared in every sign-off run.
- Bench cases: every trip point read without a calibration before it within 0.049 mV, decision
  time within 0.8 % and energy within 0.2 %. Residuals after a near-end calibration flip at two
  points (ss_cold at VCM 1.05 V, near_top by 0.67 mV; tt at 0.95 V, near_bottom_refresh_up by
  0.72 mV), listed in ``signoff/pending`` as before (design review E9).

The reference itself misses residual_near_ends at four of its six points (1.51 to 1.73 mV), so
that miss is the circuit's and not the reading.
