SKY130 calibrated comparator
============================

The core is a StrongARM latch with a clocked NMOS tail, an NMOS input pair, a trim pair on the
internal trim nodes TP and TN, cross-coupled inverters and four PMOS reset devices, behind its
own two-stage clock buffer. A switch holds the tail at VTRIM while CLK is low. Each latch node drives one inverter, and the two inverters set an SR
latch of NOR gates, which holds OUTP and OUTN for the whole cycle. Each trim node has a 3.0 pF
MiM storage capacitor returning to VTRIM, a reset transmission gate to VTRIM, and a fine and a
coarse pump that move it one step in every reset phase while CAL is high.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - VDD, VSS
     - 1.8 V supply
   * - CLK
     - high evaluates, low resets, 100 MHz
   * - INP, INN
     - differential input, common mode 0.95 to 1.05 V
   * - OUTP, OUTN
     - latched decision, OUTP high when INP wins. Decision time and energy are met with 5 fF
       on each output
   * - CAL
     - pumps enabled, one step in each reset phase
   * - FAST
     - coarse steps while CAL is high
   * - RST
     - TP and TN to VTRIM
   * - VTRIM
     - mid-trim reference, tied to the input's common-mode reference and driven through at
       most 500 Ohm, with no decoupling at the pin; the block holds 25 pF of its own to VSS,
       and VTRIM also precharges the tail in every reset phase

Calibration
-----------

RST is held for at least 1 us at power-up. Bench ``reset`` (``benches/comparator/reset.sp``)
starts TP and TN 0.3 V on either side of VTRIM, beyond both ends of the trim range, holds RST
high with CLK parked low, and reads TP - TN every 100 ns. It takes the time constant from the
fall through 30 mV and through 30 mV / e, which every corner passes (an earlier version took it
from the first two readings and failed at the nine fast points, where nothing is left after
200 ns). Over the grid of the ranges' ends (bench ``reset`` of ``make crossings`` on the
decision-time change, extracted netlist) the slowest point is ss, -40 C, 1.62 V with VTRIM at
0.95 V, where the time constant is 134 ns and TP - TN falls from 607 mV to 0.3 mV in 0.98 us. The next slowest points take 0.52 to 0.59 us (ss and sf at
-40 C and 1.62 V, ss at 85 C and 1.62 V), and tt takes 0.15 to 0.24 us. So 1 us is seven time
constants at the slowest point. Two other figures agree within a factor of 1.4. The gate's DC
conductance of about 30 uS (1 um devices at 10 mV) into 3 pF gives about 100 ns. In the
planted-offset test (Bench, below, pytest on the deck of commit ea64543) the deck before the mend kept 1.2 mV of a 15 mV calibration
after 200 ns at ss_cold with VCM 1.0 V on the schematic, which is a time constant of 79 ns,
between the grid's 72 ns at VCM 1.05 V and 134 ns at 0.95 V. Bench ``cal`` holds RST for 500 ns
at power-up, and its power-up case reads 0.12 mV at ss_cold. With the wanted input held,
CAL is then high for 64 cycles with FAST high for the first 16. OUTP high moves TP down and TN
up, so the loop stops where the trip point equals the held input (0 V to cancel the offset, or a
programmed offset). A refresh is 8 fine cycles.

The design is calibrated at the signal's common mode, anywhere from 0.95 to 1.05 V. After a
calibration the input common mode may move by dVCM = 15 mV either way, and a refresh corrects a
drift of both trim nodes by up to dTCM = 10 mV. Both were 25 mV and 20 mV in the previous
landing. In samples with a large native offset the trim moves far from mid-range, where a move
of the input common mode or of the trim nodes' common mode shifts the trip point most: a sample
with -27 mV of native offset kept 1.9 mV after a refresh from -20 mV, and one with -4 mV kept
1.5 mV after a 25 mV common-mode move (``signoff run`` of this landing's design with the
previous statements, 2026-12-23).

Each pump node is charged to VTRIM while the core evaluates. In the reset phase a kick capacitor
lifts or drops it, as the latched decision says, and a storage switch shares its charge with the
trim node. The kick is the same for both nodes and both directions, so a step moves TP and TN by
equal and opposite amounts and their common mode is pulled back towards VTRIM. A node cannot be
pumped past the level its kicked pump node reaches, so the coarse pump, whose kick capacitor is
about a seventh of its total, stops at a symmetric clamp around VTRIM of 0.22 to 0.24 V at 1.62 V and 0.26 to 0.29 V at
1.95 V (bench ``hold`` at 85 C at each crossing, below). The fine pump has no
hold capacitor, so its kick is larger, but on the extracted netlist only by a tenth to two fifths,
which limits the fine steps near the ends (see Calibration near the ends).

The storage capacitors return to VTRIM rather than VSS. VTRIM follows the input's common mode,
so when the common mode moves after calibration the stored trim moves with it and the trim pair
stays at the input pair's bias. With the capacitors on VSS, a move of 25 mV left 3.6 to 3.8 mV
of error in a sample with 18 mV of native offset; with them on VTRIM, 1.1 to 1.4 mV (bench
``cal`` run by hand on the extracted netlist of the previous landing with the capacitors'
lower terminal moved, sample 31, 2026-12-22). The price is a
requirement on the pin: the pumps' precharge draws charge from VTRIM at every evaluation edge,
and that charge reaches both trim nodes. Near an end of the range, where the two trim devices
conduct very differently, the common-mode disturbance becomes a differential one. With 10 pF at
the pin a programmed offset 2 mV inside the bottom end settled 7 mV short in one sample of an
intermediate design (trim stacks of 0.42/0.4, hand runs of sample 5); with 30 pF or 100 pF it
settled within 0.2 mV. That landing asked for 100 pF at the pin. A reusing chip drives VTRIM from
a reference with some output resistance and cannot be asked for that much capacitance, so bench
``cal`` and bench ``hold`` now drive VTRIM through 1 kOhm with nothing at the pin beyond the
block's own wiring and devices. With that source the landing before read residuals of 0.66,
1.49 and 0.74 mV at tt, ss_cold and ff_hot, against 0.87, 0.88 and 0.85 mV with 100 pF
(``signoff sim`` of bench ``cal`` at the corners on its extracted netlist). The ss_cold figure
is the programmed offset 2 mV inside the top end, which issue 14 takes up.

That source left one Monte Carlo sample of the landing before over the residual row. Its sample 36,
whose native offset of 25.1 mV was the largest of the 40, read 2.04 mV after VCM and VTRIM moved up by 15 mV. The
tail switch and the pumps' precharge draw charge from VTRIM on every clock edge, about 27 fC
per cycle with CAL low (``charge_trim`` of bench ``cal``, 0.44 pC over 16 cycles at tt), or
2.7 uA at 100 MHz. The block now holds VTRIM with its own capacitor, four NMOS gates of
97/8.5 um (3298 um2) from VTRIM to VSS under the storage plates. An AC run of one such gate at
1 MHz gives 7.5 to 7.7 fF per um2 with the gate at 0.95 to 1.05 V, at tt, at ss and -40 C and at
ff and 85 C alike, so the capacitor is 25 pF; the 4.1 nm oxide alone would give 8.4 fF per um2
and 28 pF. The trials below used 92 gates of 9.0/4.0 um (3312 um2). That drawing made a cal run
54 % slower than the same netlist with an ideal 25 pF in their place (41 s against 27 s for the
power-up case of one sample), which the two-core CI budget cannot pay, so the drawn capacitor has
four wide gates instead. The capacitor alone did not bring sample 36 within the row, but a
lower source resistance did. Its deck read, with the 92 devices added to the extracted netlist
of the landing before
(ngspice runs of copies of the sample's deck under signoff's init):

.. list-table::
   :header-rows: 1

   * - VTRIM source
     - capacitor in the block
     - residual_mv
     - worst case
   * - 1 kOhm
     - none
     - 2.04
     - after the move up
   * - 1 kOhm
     - 25 pF
     - 1.51
     - after the move up
   * - 1 kOhm
     - 50 pF
     - 2.01
     - after either move
   * - 500 Ohm
     - 25 pF
     - 1.24
     - after the move up
   * - 250 Ohm
     - 25 pF
     - 1.21
     - after the move up
   * - 0.5 Ohm and 100 pF at the pin
     - none
     - 1.16
     - another case (1.01 after the move up)

We have not shown on a waveform why the doubled capacitor did worse. The figure flattens below
500 Ohm, so the pin table asks for at most 500 Ohm and the benches drive VTRIM through that. A
reference tied to the input's common mode is normally a buffer whose output resistance at low
frequency is far below that, and from a few MHz up the block's 25 pF takes over (64 Ohm at
100 MHz).

Each trim device is two 0.42/0.3 gates in series, which lowers the trim gain by about a
quarter from the single 0.42/0.5 device of an earlier landing. A single gate of the same gain
can be drawn by stretching the strip, whose contact columns then stand two pitches from a gate
longer than about 0.5 um (``signoff run --only drc,lvs`` passed with 0.6, 0.7 and 0.8 um
gates). Single gates did worse near the ends of the range, where a fine step outward shrinks
while a coarse step inward grows:

- 0.42/0.6 (span 58.6 mV at tt): the programmed offset 2 mV inside the top end settled
  1.65 mV short at ss_cold (``signoff sim`` at the three corners on that layout's extracted
  netlist).
- 0.42/0.8: every corner was met in the same kind of run, but in the Monte Carlo of a
  ``signoff run`` a sample with 16 mV of native offset settled 8.6 mV short 2 mV inside the
  bottom end, and one with 22 mV settled 1.59 mV short at power-up.
- 0.42/0.7 (span 52.1 mV at tt, as the stacks give): in the Monte Carlo of a ``signoff run`` a
  sample with 19 mV settled 9.3 mV short inside the bottom end, and one with 28 mV settled
  1.71 mV short at power-up.

In each case the fast phase stops farther from an end than 48 fine steps can cover, so the
stacks stayed.

We chose geometric steps, with the clamp set by a capacitor ratio, because the steps, the step
ratio and the clamp then follow capacitor ratios and the supply, not device currents. The cost is
the programmed-offset case near an end (design review C4), where the coarse steps approach the
clamp slowly.

The core and the logic use the kit's ``nfet_01v8`` and ``pfet_01v8``. Every switch on a trim or
pump node is a low-threshold device (``nfet_01v8_lvt``, ``pfet_01v8_lvt``). With standard
devices at 1.62 V and -40 C a transmission gate near VTRIM barely conducts, and the first
ss_cold runs on the schematic gave a 21 mV span and steps of 0.03 mV. Every storage and reset
switch has half-size dummies on the trim node's side. In hold the NMOS sit far beyond off, and
the PMOS facing a trim node are long enough that junction leakage sets most of the droop (next
section).

Calibration near the ends
-------------------------

A programmed offset 2 mV inside an end of the trim range is the hardest case of bench ``cal``,
because both pumps approach their ends geometrically. In the landing before it missed by 3.62
and 3.49 mV at ss_cold with VCM at 0.95 V, the bottom of the common-mode range. We cut copies of
that deck to the stages ``mid_trim``, ``to_top`` and ``near_top``, wrote TP, TN, the pump nodes
and the pump logic at every time point, and ran them under signoff's init on the extracted
netlist. They showed two causes.

- The pump logic was slow. At ss_cold the minimum NOR took about 2 ns to raise ``pulse``, and
  the coarse switches closed 4.5 ns after the falling clock edge. The coarse pump node then
  shared its charge with the trim node for about 1.5 ns, and each share went only about half
  way, so the 16 coarse cycles left the node 93 mV of TP - TN short
  of the clamp. With the gates after ``pulse`` three times as wide the switches close 3.5 to
  4 ns after the edge, and the miss fell to 2.6 mV (``signoff sim`` of bench ``cal`` at that point
  on the extracted netlist of the trial). A wider NMOS coarse switch (4.0 um) added nothing
  (2.76 mV in the same kind of run).
- The fine pump reaches little beyond the coarse clamp. The fine pump node carries about 17 fF,
  of which the two kick capacitors are about 2.8 fF each and the wiring 8.7 fF (the extracted
  netlist). In a trial with every pump gate four times as wide, a cut copy of its tt deck showed
  a kick of only 0.31 V up and 0.39 V down, against a coarse clamp 0.27 to 0.29 V from VTRIM, and
  TN stood at 1.266 V through all 48 fine cycles of the case near the top end, with the fine
  pump node kicked to 1.309 V. That trial missed by 1.84 mV at tt (``signoff sim`` on its
  extracted netlist), so faster logic alone does not reach the ends.

The fine pump's reach is set by its kick capacitors against the node's wiring and junctions, and
its step by its kick capacitors against the storage capacitor, which the fine step row bounds.
We therefore lowered the coarse clamp instead: the coarse kick capacitors went from 6.4 to 5.9 um,
which took 7 % off the span at tt, 8 % at ss_cold and 1 % at ff_hot (CI runs of be63310 and
b5fe53d). The trials differed only in that side (``signoff sim`` of
bench ``cal`` on each trial's extracted netlist, no mismatch, with the faster pump logic):

.. list-table::
   :header-rows: 1

   * - Coarse kick side (um)
     - residual at ss_cold, VCM 0.95 V (mV)
     - span at ss, 85 C, 1.62 V (mV)
     - residual at tt (mV)
   * - 6.4
     - 2.60
     - not run
     - 0.71
   * - 6.0
     - 1.20
     - 33.6
     - 0.51
   * - 5.9
     - 0.98
     - 32.8
     - 0.79
   * - 5.8
     - 0.56
     - 32.0
     - 0.62

The span at ss, 85 C and 1.62 V is the smallest of the points we ran (35.6 mV in the landing
before, ``signoff sim`` on the extracted netlist of commit 075b9e9), so
5.9 um keeps 2.8 mV above the 30 mV row there and 0.5 mV below the residual row at ss_cold with
VCM at 0.95 V.

Since the short form of the benches, bench ``cases`` follows each near-end calibration with the
common-mode move and the refresh, which bench ``cal`` reads only after the calibration from the
bottom end. The refresh from -10 mV of both trim nodes then leaves 1.3 to 2.1 mV near the ends,
against 0.05 to 0.73 mV after the calibrations themselves and 0.16 mV after the same refresh at
tt in bench ``cal`` (``signoff sim`` of bench ``cases`` on the extracted netlist of that
landing, no mismatch):

.. list-table::
   :header-rows: 1

   * - Point
     - Largest residual near the ends (mV)
     - Case
     - Cycles to the first reversal, top and bottom
   * - tt, VCM 0.95 V
     - 1.711
     - refresh from -10 mV near the top end
     - 43, 41
   * - tt, VCM 1.05 V
     - 1.336
     - refresh from -10 mV near the top end
     - 36, 33
   * - ss_cold, VCM 0.95 V
     - 1.695
     - refresh from -10 mV near both ends
     - 65, 65
   * - ss_cold, VCM 1.05 V
     - 1.508
     - refresh from -10 mV near the top end
     - 40, 39
   * - ff_hot, VCM 0.95 V
     - 1.492
     - refresh from -10 mV near the bottom end
     - 41, 33
   * - ff_hot, VCM 1.05 V
     - 1.648
     - refresh from -10 mV near the bottom end
     - 43, 31
   * - ff, 85 C, 1.62 V
     - 1.711
     - refresh from -10 mV near the bottom end
     - 31, 25
   * - ff, -40 C, 1.95 V
     - 2.070
     - refresh from -10 mV near the bottom end
     - 52, 40

Near the ends the fine pump moves the trip point less a cycle, as the late first reversals show,
so the 8 fine cycles of a refresh do not take back a 10 mV move of both trim nodes, which the
unequal trim pair turns into a shift of the trip point there. The converged reference reads the
same misses. The rows stand in ``signoff/pending``, and the mend belongs with the near-end
lever of issue 23.

Crossings
---------

The three sign-off corners do not reach every point that the ranges allow, so bench ``cal`` runs
once without mismatch over the grid of the ranges' ends on the extracted netlist: ss, ff, sf and
fs, each at 1.62 and 1.95 V, -40 and 85 C, and VCM and VTRIM at 0.95 and 1.05 V. A skewed corner
takes the passives at the end that slows it (high R and C for sf, low for fs). Bench ``hold``
runs at the 85 C half of the grid, and bench ``reset`` over all of it. ``make crossings`` runs
them from ``benches/comparator/crossings.toml``. The figures below come from its bench ``cal``
line, run with the same command on the working tree of the decision-time change (commit
a5999cb), extracted, 2026-12-24. The hold, reset and passives lines were run with their own
commands on the same tree.

.. list-table::
   :header-rows: 1

   * - Point
     - residual (mV)
     - span (mV)
     - fine step (mV)
     - step ratio
     - decision time (ns)
     - energy (fJ)
   * - ff, -40 C, 1.62 V, VCM 0.95 V
     - 0.79
     - 48.4
     - 0.342
     - 20.8
     - 1.48
     - 185.1
   * - ff, -40 C, 1.62 V, VCM 1.05 V
     - 0.51
     - 44.8
     - 0.319
     - 20.7
     - 1.39
     - 189.3
   * - ff, -40 C, 1.95 V, VCM 0.95 V
     - 0.51
     - 56.7
     - 0.417
     - 19.1
     - 1.06
     - 264.6
   * - ff, -40 C, 1.95 V, VCM 1.05 V
     - 1.01
     - 52.3
     - 0.406
     - 19.4
     - 0.98
     - 272.7
   * - ff, 85 C, 1.62 V, VCM 0.95 V
     - 0.68
     - 41.3
     - 0.342
     - 18.3
     - 1.32
     - 198.6
   * - ff, 85 C, 1.62 V, VCM 1.05 V
     - 0.66
     - 38.7
     - 0.317
     - 19.4
     - 1.26
     - 203.5
   * - ff, 85 C, 1.95 V, VCM 0.95 V
     - 0.54
     - 49.0
     - 0.391
     - 18.8
     - 1.05
     - 286.1
   * - ff, 85 C, 1.95 V, VCM 1.05 V
     - 0.68
     - 46.3
     - 0.376
     - 18.9
     - 0.98
     - 293.8
   * - fs, -40 C, 1.62 V, VCM 0.95 V
     - 0.29
     - 39.3
     - 0.245
     - 19.6
     - 1.93
     - 187.2
   * - fs, -40 C, 1.62 V, VCM 1.05 V
     - 0.60
     - 34.5
     - 0.246
     - 19.7
     - 1.73
     - 191.5
   * - fs, -40 C, 1.95 V, VCM 0.95 V
     - 1.21
     - 47.8
     - 0.294
     - 19.7
     - 1.43
     - 271.1
   * - fs, -40 C, 1.95 V, VCM 1.05 V
     - 0.45
     - 42.1
     - 0.317
     - 19.8
     - 1.22
     - 276.5
   * - fs, 85 C, 1.62 V, VCM 0.95 V
     - 0.48
     - 32.7
     - 0.244
     - 20.5
     - 1.71
     - 199.3
   * - fs, 85 C, 1.62 V, VCM 1.05 V
     - 0.34
     - 30.0
     - 0.259
     - 18.6
     - 1.60
     - 204.3
   * - fs, 85 C, 1.95 V, VCM 0.95 V
     - 0.43
     - 40.6
     - 0.293
     - 20.1
     - 1.38
     - 288.2
   * - fs, 85 C, 1.95 V, VCM 1.05 V
     - 0.54
     - 37.2
     - 0.294
     - 18.8
     - 1.24
     - 296.1
   * - sf, -40 C, 1.62 V, VCM 0.95 V
     - 3.99
     - 50.4
     - 0.415
     - 14.3
     - 2.29
     - 182.8
   * - sf, -40 C, 1.62 V, VCM 1.05 V
     - 1.12
     - 47.8
     - 0.401
     - 14.7
     - 2.17
     - 187.3
   * - sf, -40 C, 1.95 V, VCM 0.95 V
     - 0.59
     - 59.3
     - 0.491
     - 17.8
     - 1.43
     - 259.9
   * - sf, -40 C, 1.95 V, VCM 1.05 V
     - 0.84
     - 54.9
     - 0.476
     - 17.8
     - 1.36
     - 265.9
   * - sf, 85 C, 1.62 V, VCM 0.95 V
     - 0.54
     - 43.1
     - 0.391
     - 16.5
     - 1.79
     - 192.7
   * - sf, 85 C, 1.62 V, VCM 1.05 V
     - 0.60
     - 41.0
     - 0.376
     - 16.0
     - 1.73
     - 197.7
   * - sf, 85 C, 1.95 V, VCM 0.95 V
     - 0.76
     - 51.6
     - 0.440
     - 17.7
     - 1.32
     - 275.6
   * - sf, 85 C, 1.95 V, VCM 1.05 V
     - 0.98
     - 48.8
     - 0.439
     - 17.5
     - 1.26
     - 282.1
   * - ss, -40 C, 1.62 V, VCM 0.95 V
     - 0.85
     - 40.1
     - 0.296
     - 14.3
     - 2.69
     - 185.5
   * - ss, -40 C, 1.62 V, VCM 1.05 V
     - 0.65
     - 36.1
     - 0.293
     - 15.1
     - 2.45
     - 189.8
   * - ss, -40 C, 1.95 V, VCM 0.95 V
     - 0.99
     - 48.6
     - 0.342
     - 18.6
     - 1.76
     - 266.6
   * - ss, -40 C, 1.95 V, VCM 1.05 V
     - 0.41
     - 43.4
     - 0.346
     - 17.8
     - 1.58
     - 272.2
   * - ss, 85 C, 1.62 V, VCM 0.95 V
     - 0.34
     - 34.3
     - 0.269
     - 16.2
     - 2.22
     - 195.0
   * - ss, 85 C, 1.62 V, VCM 1.05 V
     - 0.51
     - 31.9
     - 0.283
     - 16.5
     - 2.09
     - 199.6
   * - ss, 85 C, 1.95 V, VCM 0.95 V
     - 0.37
     - 42.0
     - 0.342
     - 17.9
     - 1.66
     - 279.8
   * - ss, 85 C, 1.95 V, VCM 1.05 V
     - 0.59
     - 38.6
     - 0.342
     - 17.1
     - 1.54
     - 286.7

Three points miss a row, and each stood in the grid before the change:

- The programmed offset 2 mV inside an end reads 3.99 mV at sf, -40 C, 1.62 V and VCM 0.95 V
  (residual row, design review E2), against 4.34 mV before.
- The span reads 29.996 mV at fs, 85 C, 1.62 V and VCM 1.05 V, against 30.07 mV before. The
  change touched neither the pumps nor the trim pair, so the 0.07 mV lies within the deck's
  reading of a trip point, and the row was met by 0.2 % before (design review E4).
- Bench ``hold`` reads a droop of 1.375 mV at fs, 85 C, 1.62 V and VCM 1.05 V, where ff reads
  0.486 mV (design review E1). Every other hot point reads 0.19 to 0.30 mV.

The passives against the transistors, run at ss_cold with low R and C and at ff_hot with high R
and C at both common-mode ends, add a fourth miss. At ss_cold, low R and C, VCM 0.95 V the
programmed offset near an end reads 1.93 mV (1.99 mV before). The other three points read
residuals of 0.74 to 0.84 mV, and their largest energy is 293.9 fJ (ff_hot, high R and C, VCM
1.05 V). These passives were chosen at the two extreme corners, not at each row's worst grid
point, which is still to run.

Two more are met by under 5 %: the energy of 296.1 fJ at fs, 85 C, 1.95 V, VCM 1.05 V (1.3 %)
and the fine step of 0.491 mV at sf, -40 C, 1.95 V, VCM 0.95 V (1.9 %, 0.513 mV before the
change). The decision time at ss_cold with VCM 0.95 V, 2.88 ns before the change, now reads
2.69 ns, 10 % under the row (Decision time, below). Each missed point stands in ``signoff/pending`` under ``corners:comparator_sky130``, and issue
23 mends the design there and makes the worst point of each row a row of the project's own. The
rows of ``signoff/comparator_sky130.toml`` at ff, 85 C, 1.62 V, at ff, -40 C, 1.95 V and at the
common-mode ends of ss_cold and ff_hot are what CI holds of the grid today.

Hold over the supply range
--------------------------

In hold the NMOS of every storage and reset switch has its gate at VSS and the PMOS its gate at
VDD, and each pump node is held at VTRIM. The NMOS stay far beyond off at every level the trim
nodes reach. The PMOS do not at the top end of the trim with the low supply: at 1.62 V with
VTRIM at 1.05 V the top end stands at 1.28 V, so a PMOS gate is only 0.34 V beyond off. The
previous landing's 0.35 um switches drooped 36.8 mV in 100 us at ff, 85 C, 1.62 V with VTRIM at
1.1 V (design review D3). Three changes hold the trim there now:

- The PMOS facing a trim node are long: the fine storage switch 0.84/0.5, the coarse one 8.0/0.5
  and the reset switch 1.68/0.7, each with its half-size dummy at the same length.
- The coarse storage PMOS is drawn as two 4 um fingers. The model bin of a 4 um finger leaks a
  third as much per um as that of a 2 um finger (1.69 against 2.58 pA per finger of 4 and 2 um,
  ``benches/comparator/switches.sp`` with the top end at 1.23 V and the finger width changed)
  and conducts nearly as well at ss_cold (16.5 against 17.9 uS per um at 0.9 V and 10 mV, a DC
  run of one finger at ss, -40 C, 1.62 V).
- The common-mode range is 0.95 to 1.05 V, and the coarse kick capacitors went from 7.2 to
  6.4 um, which lowers the clamp. With VTRIM at 1.1 V the droop read 1.03 mV at ff, 85 C,
  1.62 V.

Longer switches conduct less where both devices of a transmission gate are weak, near VTRIM at
ss_cold. With VCM at 0.95 V at ss_cold, a fine storage PMOS of 0.84/0.7 gave a step ratio of
67.7 and missed a programmed offset near either end by 5.2 to 5.7 mV, and 0.84/0.5 gave fine
steps of 0.250 mV up and 0.116 mV down and missed by 4.4 to 4.7 mV. With VCM at 1.0 V, 0.84/0.5
gave 0.250 and 0.213 mV and missed by at most 1.41 mV (``signoff sim`` of bench ``cal`` at
ss_cold on each trial's extracted netlist, with ``--at vcm=1.0`` for the last). The programmed
offset near the ends at ss_cold and the bottom of the common-mode range is one of the crossings
of issue 14 and stands in ``signoff/pending``. The wider coarse PMOS also loads its gate drive
with tens of fF, so the NAND and inverter that drive ``store_coarse_b`` and ``store_coarse`` are
1.26 um wide.

The channel leakage of each switch at the ends, from ``make study`` (``benches/comparator/
switches.sp``, ff, 85 C, 1.62 V, VTRIM 1.05 V, top end 1.276 V and bottom end 0.805 V as bench
``hold`` reads them there, each finger as drawn), in pA out of the trim node:

.. list-table::
   :header-rows: 1

   * - Switch
     - PMOS, top end
     - NMOS, bottom end
   * - fine storage
     - 1.05
     - 0.011
   * - coarse storage
     - 5.10
     - 0.022
   * - reset
     - 0.58
     - 0.022
   * - total
     - 6.73
     - 0.054

The 6.73 pA take 0.22 mV in 100 us from 3.0 pF. Bench ``hold`` at the same point read 0.466 mV (commit 45129cf)
on TP at the top end and 0.230 mV on TN at the bottom end; the difference, 0.236 mV, is the
PMOS channels, and the 0.23 mV common to both nodes is junction leakage.

Bench ``hold`` at 85 C at each corner, every supply of the range and both ends of the
common-mode range, the trim at the top end on TP and the bottom end on TN, VTRIM through
500 Ohm (``signoff sim signoff/comparator_sky130.toml hold --corner C --at temp=85
--at vdd=1.62,1.8,1.95 --at vcm=0.95,1.05 --samples 0`` on the extracted netlist of the
92-gate drawing; the four-gate drawing read 0.525 mV at the worst point in the CI run of
be63310, and this landing 0.481 mV in the CI run below),
droop in mV:

.. list-table::
   :header-rows: 1

   * - corner at 85 C
     - VCM
     - 1.62 V
     - 1.8 V
     - 1.95 V
   * - tt
     - 0.95 V
     - 0.213
     - 0.210
     - 0.210
   * - tt
     - 1.05 V
     - 0.253
     - 0.211
     - 0.210
   * - ss
     - 0.95 V
     - 0.189
     - 0.189
     - 0.189
   * - ss
     - 1.05 V
     - 0.195
     - 0.189
     - 0.189
   * - ff
     - 0.95 V
     - 0.256
     - 0.236
     - 0.235
   * - ff
     - 1.05 V
     - 0.525
     - 0.240
     - 0.236

The worst point, ff at 1.62 V with VCM at 1.05 V, is the project's own rows droop_low_supply and
droop_low_supply_mc in ``signoff/comparator_sky130.toml``. It read 0.466 mV on the extracted netlist of
commit 45129cf, without the VTRIM capacitor and with 1 kOhm, and 0.525 mV at be63310; we have not
examined what raised it, nor what lowered it to 0.481 mV in this landing, where the top end
stands at 1.278 V.

Memory
------

While CLK is low the tail node floats, and the input pair charges it from the reset integration
nodes to about the larger input less a threshold. The input of the next decision arrives 1 ns
before its clock edge, too late to move the tail down again, so the evaluation starts from a
tail level set by the input of the cycle before. Through the trim pair, whose two gates stand
apart by the stored trim, that level moves the trip point in proportion to the trim, and so to
the sample's native offset. With a single 0.42/0.6 trim gate and no tail switch, 40 samples at
tt on the extracted netlist read a memory of up to 0.32 mV (sample 5, native offset 12.9 mV),
and the nominal netlist 0.023 mV (``signoff sim`` of bench ``cal`` on that working tree). In the
stacked trim devices the middle node reaches the tail through the lower gate and carried the
same history (0.11 to 0.37 mV over four seeds in the previous landing). That landing's hand
probe read at most 0.02 mV over three seeds with single 0.42/0.5 gates and blamed the stacks
alone, but the 40 samples here show that a single gate has the memory too, so the cause is the
tail.

An NMOS switch from the tail to VTRIM, gated by the inverse clock, now holds the tail at VTRIM
in every reset phase. In sample 5 an ideal switch to a fixed 0.45 V took the memory from 0.32
to 0.055 mV, and the drawn switch to 0.055 mV (ngspice runs of the memory stages only, outside
``signoff`` with its init, on edited copies of that sample's deck and extracted netlist). The switch turns on one inverter delay before the tail device turns
off, and the current that flows then from VTRIM precharges the tail early. A switch gated one
inverter later drew half the charge from VTRIM but more from VDD, and read 317.1 fJ at ff_hot
against 299.2 fJ (``signoff sim`` at ff_hot on edited copies of the extracted netlist). Two
switches with the inverse clock routed along the lowest channel read 314.0 fJ at ff_hot
(``signoff sim`` on that layout's extracted netlist), so the one switch sits under the clock
buffer, and the clock track keeps a level away from the tail, inverse-clock and VTRIM tracks
(302.2 to 299.2 fJ, ``signoff sim`` at ff_hot on each layout's extracted netlist). The second-stage clock PMOS went from 0.63 to 0.42 um, which took ff_hot
from 299.4 to 293.6 fJ and the decision time at ss_cold from 2.66 to 2.77 ns (``signoff sim``
at the corners with single 0.42/0.8 trim gates).

The unequal fine steps that the previous landing saw in sample 19 with the middle nodes reset
are the size of the deck's reading noise. In sample 37 of a trial design, which read 0.302 and 0.406 mV at the deck's
``reltol=3e-4``, the trim nodes moved by 3.761 and 3.722 mV, and at ``reltol=1e-4`` the same
deck read 0.350 and 0.358 mV and a memory of 0.008 instead of 0.039 mV (ngspice runs of the first
six stages outside ``signoff`` with its init, on copies of that sample's deck). Only the trip point read at mid-trim moved, by 0.048 mV, so the deck reads a
calibrated trip point to about +-0.05 mV. The full deck took 215 s at ``reltol=3e-4`` and 306 s
at ``reltol=1e-4`` for that sample (the same kind of run, timed side by side on 8 cores), and the two-core CI budget cannot pay 40 % more, so the
deck keeps ``reltol=3e-4`` and its figures carry that noise (issue 15 weighs the cost).

The worst Monte Carlo readings of the hold repair's landing were mostly that noise. We ran the cal deck of
samples 5, 16, 17 and 20 at tt on the extracted netlist, once at ``reltol=3e-4`` and once at
``reltol=1e-4`` (copies of the deck that ``signoff sim signoff/comparator_sky130.toml cal
--corner tt`` writes, with the sample's seed, run by ngspice under signoff's init).

.. list-table::
   :header-rows: 1

   * - sample
     - memory at 3e-4 (mV)
     - memory at 1e-4 (mV)
     - fine step at 3e-4 (mV)
     - fine step at 1e-4 (mV)
   * - 5
     - 0.133
     - 0.008
     - 0.349
     - 0.327
   * - 16
     - 0.164
     - 0.008
     - 0.342
     - 0.361
   * - 17
     - 0.023
     - 0.008
     - 0.504
     - 0.349
   * - 20
     - 0.289
     - 0.102
     - 0.318
     - 0.343

Only sample 20 keeps a memory of about 0.1 mV at the tighter tolerance. An NMOS switch on each
middle node of the trim stacks, gated by the inverse clock to VTRIM and added at the end of the
same extracted netlists, read 0.070 mV there at ``reltol=1e-4`` (0.023 mV in samples 5 and 16)
and 0.102 to 0.133 mV at ``reltol=3e-4``. It added 2.9 to 3.8 fJ at tt before any wiring,
against 6.8 fJ of margin at ff_hot, so it was not drawn.

Pump logic
----------

``pulse`` is CLK low while CAL is high, taken from the block's clock by a NOR beside the clock
buffer, and ``pulse_late`` follows it by two inverters. The pump nodes charge while neither is
high, the storage switches close while both are, and the kicks follow ``pulse_late``, so a kick
is undone only after the storage switches have opened. The kick NANDs, which read OUTP and OUTN,
sit beside the SR latch and use minimum devices, because the outputs toggle on every decision.
With CAL low nothing in the pump switches.

The delay inverters, the store NAND and the switch drivers are three times the minimum width,
and so are the PMOS of the kick buffers, because with minimum gates the
coarse switches closed only 4.5 ns after the falling clock edge at ss_cold and VCM 0.95 V, and
the pump nodes shared their charge for about 1.5 ns of the 5 ns reset phase (see Calibration
near the ends). The NOR that reads the clock stays minimum, since a gate three times as wide
adds about 1 fF to the clock, which is about 4 fJ per cycle at 1.95 V (an estimate from its
gate area, not a run).

Every PMOS in the pump logic that is off while CAL is low has a length of 0.2 um. At ff and
85 C a PMOS of 0.15 um leaks 49 nA per um with 1.95 V across it, one of 0.2 um 0.13 nA, and one
of 0.18 um 2.4 nA, while at ss and -40 C the 0.2 um device carries 63 % of the current of the
0.15 um one (DC runs of one 1 um device of ``sky130_fd_pr__pfet_01v8`` under the kit's ff and ss
corners). The energy row counts this leakage in every cycle. With the wider gates at 0.15 um
the energy at ff_hot read 297.7 fJ (``signoff sim`` of that trial), against 295.4 fJ in the CI
run of be63310; at 0.2 um it read 290.4 fJ in the CI run of b5fe53d.

Decision time
-------------

The decision is slowest at ss_cold at the bottom of the common-mode range. On the extracted
netlist of commit a8d23a6 at ss, -40 C, 1.62 V and VCM 0.95 V it took 2.88 ns. The 40 samples at
ss_cold of the same design (``make mc`` on commit ea64543) read 2.69 to 2.96 ns with a mean of
2.82 ns and a standard deviation of 0.072 ns, which put the row 2.5 deviations above the mean.
The same spread about the 2.88 ns at VCM 0.95 V leaves 1.7 deviations, about one sample in
twenty, so the design moved. We split the decision into its steps with a copy of bench ``cal`` cut to ``power_up`` and given
probes on the internal nodes, run by ``signoff sim`` on copies of that extracted netlist. Each
time is from CLK's 50 % point to the node's 50 % point.

.. list-table::
   :header-rows: 1

   * - Step
     - Node
     - Time (ns)
   * - clock buffer
     - clock rises
     - 0.39
   * - integration
     - int_p falls
     - 0.83
   * - regeneration
     - lat_p falls
     - 1.25
   * - latch inverter
     - inv_p rises
     - 1.87
   * - NOR pull-down
     - OUTN falls
     - 2.06
   * - NOR pull-up, two PMOS in series
     - OUTP rises
     - 2.88

Each lever was tried on an edited copy of the same netlist, read for decision time at the point
above and for energy at fs, 85 C, 1.95 V, VCM 1.05 V, the grid's worst energy point (297.2 fJ).
The energy row had 0.9 % to spare there, so a lever had to pay for itself.

.. list-table::
   :header-rows: 1

   * - Change
     - Decision time (ns)
     - Energy (fJ)
   * - NOR PMOS from 0.42 to 0.63 um
     - -0.21
     - +3.4
   * - second clock PMOS from 0.42 to 0.63 um
     - -0.14
     - +2.5
   * - tail from 1.0 to 1.5 um
     - -0.08
     - +8.1
   * - tail at low threshold
     - -0.06
     - +1.0
   * - first clock NMOS and the NOR NMOS set by the inverters at low threshold
     - -0.04
     - -0.8
   * - latch inverter PMOS from 0.42 to 0.63 um
     - -0.04
     - +7.9
   * - series NOR PMOS in the other order
     - -0.02
     - +0.8
   * - no reset devices on the integration nodes
     - +0.10
     - -20.2

Without their reset devices the integration nodes are charged only through the NMOS latch, to a
level that the previous decision sets. Bench ``cal`` cut to its first seven stages read a memory
of 2.9 mV at tt with that change (made together with the wider NOR and clock PMOS), against
0.008 mV, so those devices stay. The outputs move
against each other at every decision, and so does each output against the inverter that pulls
the other one down. Keeping their tracks a level apart took 2.2 fJ and 0.03 ns off. The design
now has NOR PMOS of 0.52 um, the NOR NMOS and the first clock NMOS at low threshold, and those
tracks apart. Drawn and extracted, it reads with the same probe 2.66 ns and 296.5 fJ at the two points, against
2.88 ns and 297.2 fJ. With NOR PMOS of 0.63 um it read 2.63 ns and 299.9 fJ, because the wider
strip also lengthened the tracks. The energy figures include the low-threshold devices'
leakage. Over the 40 samples at ss_cold the decision now takes at most 2.79 ns (Monte Carlo at the
corners, below).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
   * - clock buffer, first stage (N, low threshold; P)
     - 0.42/0.15, 0.42/0.15
   * - clock buffer, second stage (N, P)
     - 0.42/0.15, 0.42/0.15
   * - tail
     - 1.0/0.15
   * - tail switch to VTRIM
     - 0.42/0.15
   * - input pair, each
     - 2.5/0.3
   * - trim pair, each side two in series
     - 0.42/0.3
   * - NMOS latch, each
     - 0.6/0.15
   * - PMOS latch, reset devices, latch inverters, pulse NOR, precharge NOR, kick NANDs, CAL
       and RST inverters
     - 0.42/0.15
   * - SR latch NOR gates (N, low threshold; P)
     - 0.42/0.15, 0.52/0.15
   * - store NAND, coarse store NAND (N, P)
     - 1.26/0.15, 1.26/0.15
   * - delay, store, coarse store and precharge inverters (N, P)
     - 1.26/0.15, 2.0/0.2
   * - kick buffers (N, P)
     - 0.42/0.15, 2.0/0.2
   * - storage switch, fine (N, P; low threshold)
     - 0.42/0.3, 0.84/0.5
   * - storage switch, coarse (N, P; low threshold)
     - 2.0/0.15, 8.0/0.5 in two fingers
   * - precharge switch, fine and coarse (N, P; low threshold)
     - 0.42/0.15 and 0.42/0.35; 1.0/0.15 and 6.0/0.35
   * - reset switch (N, P; low threshold)
     - 0.84/0.15, 1.68/0.7
   * - kick drivers (N, P)
     - 0.84/0.15, 2.0/0.2
   * - VTRIM capacitor, gate on VTRIM, channel on VSS
     - 97/8.5, 4 gates

.. list-table::
   :header-rows: 1

   * - Capacitor (MiM)
     - Side (um)
   * - storage, each trim node
     - 39.0
   * - fine kick, up and down, each node
     - 1.0
   * - coarse kick, up and down, each node
     - 5.9
   * - coarse hold, each node
     - 12.8

The energy at ff_hot set the core sizes: adding the pump's clock gate and the kick NANDs cost about 7 fJ on the schematic, which
the NOR latch (one inverter per side instead of two) and the smaller tail, input pair, NMOS latch
and clock buffer paid back. The input pair at 2.5/0.3 raises the native offset spread by about
10 % over the 3.0/0.3 of the first landing.

Layout
------

The block is drawn by ``rotrim/block/comparator_layout.py``. The core keeps its four bands on the
VSS tap, with the pump's clock NOR at its left and the kick NANDs at its right. Above it, in a
second row mirrored onto the core so that the two VDD taps share one n-well, are the pump
switches and logic: P side left of the axis, N side mirrored, shared logic in the middle. Above
that row stand the pump capacitors, and above those the two storage capacitors. Links on met3
join the core's tracks to the pump row's, and risers on met3 join the pump row to the capacitors'
plates, a via3 and met4 reaching each top plate. The MiM capacitors come from
``rotrim/prim/mim.py``.

The VTRIM capacitor (``rotrim/prim/decap.py``) lies under the storage plates, whose bottom
plates are VTRIM, and fills their height, so it adds no area. Each of its four rows is one gate
of 97 um by 8.5 um between two source and drain bands, and the rows come in pairs about a
substrate tap strip, because a first drawing with taps only beyond the rows failed LU.2
(n-diffusion more than 15 um from a p-tap). Each gate is contacted at both ends, beside the
plates and outside the met2 keep-out, by a column that rises to a met3 bar joined to the bottom
plate, and the band and tap strips reach the VSS risers at the block's edges. Nothing else lies under a plate, and neither of the capacitor's nets switches.

The tail's switch to VTRIM sits in the tail band under the clock buffer, where the inverse
clock comes straight down to its gate, and VTRIM reaches the core's lowest channel on a met3
link outside the core. Five findings on the extracted netlist set the layout:

- A clock track two levels from lat_p and four from lat_n gave 9 mV of systematic offset (lat_p
  coupled 0.64 fF to the clock, lat_n 0.21 fF). The clock track is now held between the two latch
  tracks, two levels from each (0.61 and 0.50 fF), and the native offset at tt fell from -11.4 to
  -1.3 mV.
- Packed freely, the pump row put different control tracks beside the P and N pump nodes, which
  gave every pump cycle a 0.3 mV push in one direction whatever the decision. The pump row now
  packs the P side and gives each N-side net its twin's level, and the pump nodes keep a level
  away from every switching net. The steps became equal up and down.
- The pump row's ``pulse`` track, which falls at every evaluation edge while CAL is high, coupled
  0.053 fF onto lat_n and 0.002 fF onto lat_p across the gap between the rows, where the core's
  top channel had no metal 2 above it. That moved the trip point by about 1 mV whenever CAL was
  high, so every calibration settled about 1 mV off. Removing that one capacitor from the
  extracted netlist took the residual at tt from 2.00 to 0.92 mV. A metal 2 plate on VDD over
  the joined VDD rails now shields the core from the pump row's tracks. The largest coupling of
  a pump control net to a latch or integration node is now 0.002 fF.
- The clock track beside the tail track coupled 1.03 fF to it, and the two move against each
  other at both edges while the tail is charged from VTRIM. The clock now keeps a level away
  from the tail, inverse-clock and VTRIM tracks (0.79 fF to the tail).
- Long pump-node tracks coupled to the kick lines and made the fine step 0.65 mV. The fine
  switches now sit at the outer end of the row, under the fine capacitors, which shortened those
  tracks, and the storage capacitors grew from 37 to 39 um.

Figures
-------

From ``.ci/run`` on a fresh clone of commit de9aa64 (the short form of the benches), 8 cores,
on the extracted netlist of the decision-time change (commit a5999cb), whose circuit and layout
are unchanged since. VTRIM is driven through 500 Ohm with no capacitor at the pin, and each
output is loaded by 5 fF. The hold figures are at 85 C with VCM and VTRIM at 1.05 V, and the
low-supply droop at ff, 85 C, 1.62 V.
Every row of bench ``cal`` and ``hold`` is met. Bench ``cases`` misses residual_near_ends
(Calibration near the ends).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt, 40 samples
   * - cal.residual_mv
     - 0.41
     - 0.38
     - 0.59
     - 0.16 to 0.65
   * - cal.residual_common_mv
     - 0.10
     - 0.15
     - 0.35
     - 0.10 to 1.26
   * - cal.residual_refresh_mv
     - 0.16
     - 0.20
     - 0.37
     - 0.09 to 0.66
   * - cal.settle_cycles, cycles from an end of the trim range to the first reversal of the
       decision
     - 6
     - 8
     - 6
     - 6 to 11
   * - cal.span_mv
     - 42.8
     - 37.6
     - 47.5
     - 35.2 to 48.0
   * - cal.step_mv
     - 0.35
     - 0.30
     - 0.35
     - 0.29 to 0.41
   * - cal.step_ratio
     - 18.9
     - 14.0
     - 20.5
     - 17.7 to 20.8
   * - cal.tdec_ns
     - 1.44
     - 2.58
     - 1.02
     - 1.39 to 1.53
   * - cal.energy_fj
     - 237.3
     - 187.4
     - 292.2
     - 234.7 to 239.6
   * - cal.memory_mv
     - 0.023
     - 0.008
     - 0.023
     - 0.008 to 0.039
   * - hold.droop_mv
     - 0.213
     - 0.194
     - 0.238
     - 0.213 to 0.213
   * - hold.droop_mv at 1.62 V (ff only)
     -
     -
     - 0.484
     - 0.434 to 0.558 at ff

Bench ``cases`` at the ends of the common-mode range (VCM and VTRIM at 0.95 and 1.05 V) reads
residuals after the protocol from mid-trim of 0.46 and 0.32 mV at tt, 0.12 and 0.10 mV at
ss_cold and 0.09 and 0.52 mV at ff_hot, decision time 2.70 and 2.48 ns at ss_cold and energy
289.5 and 295.2 fJ at ff_hot. Near the ends of the trim it reads 1.34 to 1.71 mV at the corners,
1.71 mV at ff, 85 C, 1.62 V and 2.07 mV at ff, -40 C, 1.95 V, each after the refresh from
-10 mV.

Against the loose-and-tight bench before (the landing after commit 4a6a05b), span, decision time
and energy at the three corners read the same within 0.1 mV, 0.01 ns and 0.1 fJ. The steps move
by one quantum of the bisection (15.6 uV), which moves the step ratio by up to 0.9 (ff_hot, 19.6
to 20.5). The residual row now holds only its locked cases, so the sample range moved from
0.29 to 1.27 mV to 0.16 to 0.65 mV. The largest residual after the common-mode move, 1.26 mV,
is sample 23, whose native offset is -22.6 mV. The memory is met in every sample, 0.039 mV at
most (sample 11).

The block measures 8965 um2, most of it the two 39 um storage capacitors. The specification's
stretch row for area (2500 um2) gates nothing, so its bound stands as a goal in
``signoff/comparator_sky130.toml`` and the miss is open in ``signoff/pending``.

The common-mode drift in hold is -0.21 mV per 100 us at tt and -0.36 mV at ff and 1.62 V with
VCM at 1.05 V (3.6 V/s), so with dTCM = 10 mV T_full is about 2.8 ms at 85 C.

In the same CI run each fault is caught by the cheapest row that catches it. ``storage_cap_quarter``
droops 1.72 mV at ff, 85 C, 1.62 V against the row's 1 mV, ``input_w_half`` reads a residual
of 16.0 to 26.5 mV, because its native offset lies beyond the clamped range, and
``storage_switch_min_l``, every storage switch at the kit's minimum length, droops 5.53 mV.
With the quartered storage capacitors the VTRIM capacitor no longer fits under the plates, so in
that copy it stands on the pump capacitors' row and rises above them.

The review's random fault draw left four single-device edits uncaught. Run again with benches
cal and hold on the schematic of an earlier landing at tt (``signoff sim`` with the edited
netlist), each met every row. An N-side coarse storage or precharge NMOS at half width leaves
the steps as they are and the residual within 0.11 mV of the unedited 0.51 mV, because the PMOS
of the same gate carries the charge. An NMOS latch device at 0.42 um moves the native offset
from -0.01 to -0.71 mV, which calibration removes. A store NAND without its pulse_late PMOS
leaves store_b floating high for two inverter delays of every pump cycle. No bench row should
be relied on for that, so ``tests/test_comparator_logic.py`` drives every static gate output of
the committed netlist through every input state, and it names store_b when that device is
removed.

Monte Carlo at the corners
--------------------------

The specification's Monte Carlo rows run at tt in CI. We ran bench ``cal`` with the same 40
samples at ss_cold and ff_hot on the extracted netlist of the decision-time change (``make mc
CORNER=ss_cold SAMPLES=40`` and ``CORNER=ff_hot``, on the working tree of commit a5999cb); the tt
column is the ``signoff run`` of the same tree (Figures). Each cell gives the worst sample, the
mean and the number of samples outside the row. The new devices changed the netlist's device
order, so this is a new draw against the one of commit ea64543, and its native offsets span
-22.6 to 22.3 mV at tt.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
   * - residual_offset_mc (at most 1.5)
     - 1.13 (sample 26), mean 0.67, 0 outside
     - 1.26 (sample 23), mean 0.72, 0 outside
     - 1.62 (sample 26), mean 0.69, 1 outside
   * - settle_mc (at most 64)
     - 11 (sample 3), mean 8, 0 outside
     - 19 (sample 3), mean 11, 0 outside
     - 10 (sample 3), mean 7, 0 outside
   * - trim_range_mc (at least 30)
     - 35.4 (sample 19), mean 41.8, 0 outside
     - 28.8 (sample 19), mean 36.4, 1 outside
     - 41.2 (sample 19), mean 46.8, 0 outside
   * - fine_step_mc (at most 0.5)
     - 0.464 (sample 16), mean 0.352, 0 outside
     - 0.415 (sample 35), mean 0.294, 0 outside
     - 0.439 (sample 16), mean 0.381, 0 outside
   * - step_ratio_mc (at most 38)
     - 22.0 (sample 12), mean 19.1, 0 outside
     - 19.6 (sample 40), mean 15.1, 0 outside
     - 25.9 (sample 26), mean 19.5, 0 outside
   * - decision_time_mc (at most 3)
     - 1.521 (sample 34), mean 1.444, 0 outside
     - 2.793 (sample 34), mean 2.608, 0 outside
     - 1.059 (sample 34), mean 1.018, 0 outside
   * - energy_mc (at most 300)
     - 240.2 (sample 25), mean 237.8, 0 outside
     - 191.0 (sample 25), mean 187.9, 0 outside
     - 296.3 (sample 13), mean 291.1, 0 outside
   * - memory_mc (at most 0.1)
     - 0.258 (sample 35), mean 0.047, 6 outside
     - 0.070 (sample 23), mean 0.028, 0 outside
     - 0.133 (sample 11), mean 0.029, 1 outside

Decision time at ss_cold reads 2.43 to 2.79 ns, with a mean of 2.61 ns and a standard deviation
of 0.084 ns. The worst sample leaves 7 % of the row and 3 ns lies 4.7 deviations above the mean.
At VCM 0.95 V the corner alone reads 2.69 ns, so the same spread leaves 3.7 deviations there.
Energy at ff_hot reaches 296.3 fJ in sample 13, 1.2 % under the
row, against 294.2 fJ over the draw before. That margin is carried by issue 23 with the grid's
energy point (design review E7).

Three rows miss in one sample each:

- trim_range_mc at ss_cold, 28.77 mV in sample 19. Its bottom end stands 28.8 mV below the trip
  point at mid-trim and its top end 35.6 mV above it, with a native offset of -2.2 mV. The same
  sample has the shortest span at tt (35.4 mV) and ff_hot (41.2 mV), so the short end is the
  sample's own mismatch, which the span's margin at ss_cold (37.7 mV without mismatch) does not
  cover. Issue 23 regains span (design review E4).
- residual_offset_mc at ff_hot, 1.617 mV in sample 26, read after the common mode moved up by
  dVCM. The same case reads 1.133 mV at tt and 1.039 mV at ss_cold. A copy of the deck cut to
  ``power_up`` and the two common-mode stages, so that it reads them after the power-up
  calibration instead of the one from the bottom end, under signoff's init, read 1.398 mV at the deck's
  ``reltol=3e-4`` and 1.164 mV at ``reltol=1e-4``, so part of the miss is the deck's reading and
  the rest is how far this sample's trip point follows the common mode.
- memory_mc at ff_hot, 0.133 mV in sample 11. A copy of its deck cut to ``power_up`` and the two
  memory stages read 0.133 mV at ``reltol=3e-4`` and 0.039 mV at ``reltol=1e-4``, the deck's
  reading as in every landing before. At ss_cold memory_mc is met (0.070 mV).

We ran ff_hot again with the loose-and-tight bench (``make mc CORNER=ff_hot SAMPLES=40`` on the
working tree of this landing), and every row is met there: residual 1.492 mV (sample 26, mean
0.728), memory 0.039 mV (samples 10 and 29), fine step 0.433 mV, step ratio 21.1, span
41.0 mV at the least, decision time 1.074 ns and energy 295.3 fJ (sample 23). So the memory of
sample 11 was the old deck's reading. Sample 26's residual after the common-mode move is met by
only 0.5 %, and a flip of the calibration's last decision can take it over. Its trip point follows
the common mode, which issue 23 carries. At ss_cold only sample 19 was run again with the new
bench (its ``make mc`` folder with the deck spliced in, ngspice under signoff's init), and its
span reads 28.79 mV, so that miss is the circuit's.

The table and list above are of the deck before. Of their rows, trim_range_mc at ss_cold stands
in ``signoff/pending`` under ``corners:comparator_sky130``. The steps are met at both
corners: the fine step reaches 0.415 mV at ss_cold and 0.439 mV at ff_hot, and the step ratio
19.6 and 25.9. The review's own draw, read with the 200 ns resets, had missed fine_step_mc in
23 of 40 samples at ss_cold, up to 2.55 mV, and the mended bench's draw of commit ea64543 met it
at 0.408 mV.

Bench
-----

The calibration benches share one circuit and one stage sequence. ``benches/comparator/bench.inc``
holds the sources, the clock driver, the filters and the block, and
``benches/comparator/sequence.inc`` runs a table of stages, one row each, as transients driven by
``stop``, ``alter`` and ``resume``. Each stop is ``stop when time ge T`` after ``delete all``,
because ``stop when time = T`` is missed when no time point lands on T. Two benches include them
and differ only in their stage tables and figures:

.. list-table::
   :header-rows: 1

   * - Bench
     - Stages
     - Rows
   * - ``cal`` (``benches/comparator/cal.sp``)
     - power-up (49 reset and 64 protocol cycles), the two memory stages, mid-trim from ``.ic``,
       one fine and one coarse step each way, the drive to each end (64 coarse cycles) and 64
       protocol cycles from it, then, after the calibration from the bottom end, the trip point
       at +-15 mV of common mode and after a refresh from +-10 mV of TP and TN, and decision
       time and energy after the refresh
     - every locked row of cal with its ``_mc`` row, memory, residual_common_move and
       residual_refresh with their ``_mc`` rows
   * - ``cases`` (``benches/comparator/cases.sp``)
     - mid-trim, 64 protocol cycles from mid-trim with decision time and energy, the two ends,
       and an input held 2 mV inside each end, each calibration followed by +-15 mV of common
       mode and a refresh from +-10 mV
     - residual_near_ends, the common-mode-end rows and the crossings of the near-end residual,
       without mismatch

The residual row keeps its locked meaning, the worst of power-up and the calibrations from the
two ends. The common-mode move and the refresh follow the calibration from the bottom end in
every sample, because a sample with a large native offset leaves the trim far from mid-trim,
where both move the trip point most. Bench ``cases`` runs at both ends of the common-mode range
and at its crossing points, where the ends themselves are the subject.

The cycles that only move the trim run at ``trtol=1`` and ``reltol=3e-4`` with a 1 ns step,
because with the default tolerances at a 100 ps step the regeneration was under-resolved and the
schematic showed a false 3.3 mV trip point. Every bisection, single pump step, memory stage,
refresh, decision time and energy runs at ``reltol=3e-5`` in a transient restarted from ``.ic``
of TP, TN and TRIM. ``make signoff`` compares both benches with their converged reference
(``doc/ci_time.rst``, Accuracy of the benches). Residuals read after a calibration can stand
up to 0.70 mV from the reference, because the loop's last decisions are marginal and flip under
any change of the numerics, so the residual rows need that much margin. Every transient must
reach the time it was stopped for. One that ends short, as after ``Timestep too small``, leaves
the run without figures, so it fails.

Bench ``hold`` (``benches/comparator/hold.sp``) resets the trim for 50 ns, drives it to the top
end with 64 coarse cycles, then holds 100 us four times from ``.ic``: CLK parked low and high,
at gmin 1e-15 and 1e-17 S. ``option gmin`` must follow ``reset``, or ``reset`` drops it. Until
this landing the reset took 200 ns; TP and TN start at VTRIM from ``.ic``, and the shorter reset
read every droop figure at tt and ff_hot within 0.02 %.

The step and span figures are read against ``mid_trim``, the trip point with TP = TN = VTRIM.
``mid_trim`` follows the power-up calibration, and ``coarse_down`` follows the calibration from
the top end, so each starts a transient of its own with TP and TN at VTRIM and RST high, which
leaves no calibrated trim on the nodes at any corner. From commit 749c2f9 to this landing each
was reset for 1.2 us instead, eight time constants at the slowest grid point of bench ``reset``,
which left about 0.06 mV of TP - TN from an end, or 5 uV at the input. ``fine_up``, ``fine_down`` and ``coarse_up`` then take one
step each from the trim that the stage before left, and each step is read against the trip point
of that stage, so they need no reset. Until commit 749c2f9 these four stages were reset for
200 ns each, and at ss_cold that left about a seventh of the calibrated trim on the nodes (design
review E8). A sample with a large native offset then read its native offset short and its steps
from a residue. ``tests/test_cal_reset.py`` runs the cut deck (``power_up`` to ``coarse_down``)
on the schematic at ss_cold with an input offset of +15 mV and of -15 mV, half in series with
each input, and requires the native offset to move by the plant within 0.1 mV and every step to
stay within 0.05 mV. The deck before the mend (``tests/cases/cal_short_reset.patch`` applied to
a copy) must fail it, and does. Its runs on the deck of commit ea64543 read:

.. list-table::
   :header-rows: 1

   * - Deck and planted offset
     - native_mv
     - fine_up_mv
     - fine_down_mv
     - coarse_up_mv
     - coarse_down_mv
   * - mended, none
     - 0.008
     - 0.167
     - 0.147
     - 3.369
     - 3.374
   * - mended, +15 mV
     - 14.994
     - 0.138
     - 0.147
     - 3.394
     - 3.402
   * - mended, -15 mV
     - -14.994
     - 0.155
     - 0.147
     - 3.394
     - 3.385
   * - before the mend, +15 mV
     - 13.798
     - 0.138
     - 1.229
     - 2.189
     - 4.354
   * - before the mend, -15 mV
     - -13.774
     - 0.179
     - 0.985
     - 4.622
     - 1.921

A first version of the test put the whole plant on INP (run once on the deck of commit 749c2f9,
which also reset ``fine_down`` and ``coarse_up`` for 1.2 us). The native offset passed (14.994
and -14.994 mV), but both coarse steps moved by about 9 % (3.09 mV with +15 mV and 3.70 mV with
-15 mV, against 3.39 mV). The trip point then sits 7.5 mV above or below the common mode, and at
ss_cold the input pair's gain follows the common mode that steeply. A threshold mismatch in one
input device acts like that plant, so a sample with a large native offset reads its steps at a
common mode shifted by half of it, which is part of the spread of the step rows over mismatch.

Each bisection whose trip point can be guessed probes the guess -4 mV and +4 mV first: the
held input of a calibrated stage, and for a single pump step the trip point it steps from (4 mV
for a fine step, 16 mV for a coarse one). Only when both probes decide alike are the edges of
the +-200 mV bracket tested. The drives to the ends test the two edges first. The search ends
when the bracket is narrower than 24 uV, or 15.6 uV inside the window, so a calibrated stage
takes 11 decisions and a drive 16. A stage that moves the common mode first runs four cycles at
its held input, because VTRIM follows VCM through 500 Ohm into 25 pF and a trim far from
mid-trim reads its trip point several mV off until it has settled.

Right after power-up, two memory stages bisect the calibrated trip point again at the same trim,
each test preceded by one cycle at +200 mV or at -200 mV, windowed around the trip point of
power-up. The larger change is ``cal.memory_mv``. Both readings come from an 8 mV window
bisected to 15.6 uV, so a comparator without memory reads at least 7.8 uV.
