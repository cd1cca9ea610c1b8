SKY130 calibrated comparator
============================

The core is a StrongARM latch with a clocked NMOS tail, an NMOS input pair, a trim pair on the
internal trim nodes TP and TN, cross-coupled inverters and four PMOS reset devices, behind its
own two-stage clock buffer. Each latch node drives one inverter, and the two inverters set an SR
latch of NOR gates, which holds OUTP and OUTN for the whole cycle. Each trim node has a 3.0 pF
MiM storage capacitor to VSS, a reset transmission gate to VTRIM, and a fine and a coarse pump
that move it one step in every reset phase while CAL is high.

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
     - differential input, common mode 0.9 to 1.1 V
   * - OUTP, OUTN
     - latched decision, OUTP high when INP wins
   * - CAL
     - pumps enabled, one step in each reset phase
   * - FAST
     - coarse steps while CAL is high
   * - RST
     - TP and TN to VTRIM
   * - VTRIM
     - mid-trim reference, tied to the input's common-mode reference

Calibration
-----------

RST is held for at least 500 ns at power-up. The reset gate's time constant into 3 pF is about
60 ns at tt, so 500 ns is more than five time constants at ss_cold. With the wanted input held,
CAL is then high for 64 cycles with FAST high for the first 16. OUTP high moves TP down and TN
up, so the loop stops where the trip point equals the held input (0 V to cancel the offset, or a
programmed offset). A refresh is 8 fine cycles.

Each pump node is charged to VTRIM while the core evaluates. In the reset phase a kick capacitor
lifts or drops it, as the latched decision says, and a storage switch shares its charge with the
trim node. The kick is the same for both nodes and both directions, so a step moves TP and TN by
equal and opposite amounts and their common mode is pulled back towards VTRIM. A node cannot be
pumped past the level its kicked pump node reaches, so the coarse pump, whose kick capacitor is a
fifth of its total, stops at a symmetric clamp of about 0.35 V around VTRIM. The fine pump has no
hold capacitor, so its kick is larger and its steps stay nearly equal across the range.

We chose geometric steps, with the clamp set by a capacitor ratio, because the steps, the step
ratio and the clamp then follow capacitor ratios and the supply, not device currents. The cost is
the programmed-offset case near an end (design review C4), where the coarse steps approach the
clamp slowly.

Every switch on a trim or pump node is a low-threshold device. With standard devices at 1.62 V
and -40 C a transmission gate near VTRIM barely conducts, and the first ss_cold runs on the
schematic gave a 21 mV span and steps of 0.03 mV. Every storage and reset switch has two
half-size dummies on the trim node's side. In hold the switches sit with their gates 0.65 V or
more beyond off, so junction leakage sets the droop.

Pump logic
----------

``pulse`` is CLK low while CAL is high, taken from the block's clock by a NOR beside the clock
buffer, and ``pulse_late`` follows it by two inverters. The pump nodes charge while neither is
high, the storage switches close while both are, and the kicks follow ``pulse_late``, so a kick
is undone only after the storage switches have opened. The kick NANDs, which read OUTP and OUTN,
sit beside the SR latch and use minimum devices, because the outputs toggle on every decision.
With CAL low nothing in the pump switches.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
   * - clock buffer, first stage (N, P)
     - 0.42/0.15, 0.42/0.15
   * - clock buffer, second stage (N, P)
     - 0.42/0.15, 0.63/0.15
   * - tail
     - 1.0/0.15
   * - input pair, each
     - 2.5/0.3
   * - trim pair, each
     - 0.42/0.5
   * - NMOS latch, each
     - 0.6/0.15
   * - PMOS latch, reset devices, latch inverters, NOR gates, pump logic
     - 0.42/0.15
   * - storage switch, fine (N, P; low threshold)
     - 0.42/0.3, 0.84/0.35
   * - storage switch, coarse (N, P; low threshold)
     - 2.0/0.15, 4.0/0.35
   * - precharge switch, fine and coarse (N, P; low threshold)
     - 0.42/0.15 and 0.42/0.35; 1.0/0.15 and 6.0/0.35
   * - reset switch (N, P; low threshold)
     - 0.84/0.15, 0.84/0.35
   * - kick drivers (N, P)
     - 0.84/0.15, 1.26/0.15

.. list-table::
   :header-rows: 1

   * - Capacitor (MiM)
     - Side (um)
   * - storage, each trim node
     - 39.0
   * - fine kick, up and down, each node
     - 1.0
   * - coarse kick, up and down, each node
     - 7.2
   * - coarse hold, each node
     - 12.8

The trim gain is about 0.1 mV of trip point per mV of TP - TN. The energy at ff_hot set the core
sizes: adding the pump's clock gate and the kick NANDs cost about 7 fJ on the schematic, which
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

Three findings on the extracted netlist set the layout:

- A clock track two levels from lat_p and four from lat_n gave 9 mV of systematic offset (lat_p
  coupled 0.64 fF to the clock, lat_n 0.21 fF). The clock track is now held between the two latch
  tracks, two levels from each (0.61 and 0.50 fF), and the native offset at tt fell from -11.4 to
  -1.3 mV.
- Packed freely, the pump row put different control tracks beside the P and N pump nodes, which
  gave every pump cycle a 0.3 mV push in one direction whatever the decision. The pump row now
  packs the P side and gives each N-side net its twin's level, and the pump nodes keep a level
  away from every switching net. The steps became equal up and down.
- Long pump-node tracks coupled to the kick lines and made the fine step 0.65 mV. The fine
  switches now sit at the outer end of the row, under the fine capacitors, which shortened those
  tracks, and the storage capacitors grew from 37 to 39 um.

Figures
-------

From ``signoff run signoff/comparator_sky130.toml`` on the working tree of this landing, before
its commit, 2026-12-22, on the extracted netlist (SIGNOFF FAIL: the residual rows, the Monte Carlo
fine step and two faults are open in ``signoff/pending``). The hold figures are at 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt, 40 samples
   * - cal.residual_mv
     - 2.00
     - 1.85
     - 2.02
     - 1.58 to 4.98
   * - cal.settle_cycles
     - 6
     - 10
     - 6
     - 6 to 8
   * - cal.span_mv
     - 69.8
     - 63.6
     - 69.4
     - 60.9 to 75.6
   * - cal.step_mv
     - 0.44
     - 0.41
     - 0.45
     - 0.38 to 0.56
   * - cal.step_ratio
     - 24.5
     - 20.7
     - 23.5
     - 22.4 to 34.4
   * - cal.tdec_ns
     - 1.41
     - 2.59
     - 0.99
     - 1.38 to 1.52
   * - cal.energy_fj
     - 231.4
     - 182.7
     - 289.5
     - 230.5 to 232.9
   * - hold.droop_mv
     - 0.255
     - 0.253
     - 0.278
     - 0.252 to 0.262
   * - native offset (mV, information)
     - -1.31
     - -0.72
     - -1.69
     -

The common-mode drift in hold is -0.24 mV per 100 us at tt (2.4 V/s), so a refresh that corrects
dTCM = 20 mV of drift allows T_full of about 8 ms at 85 C. The block measures 6934 um2, most of it
the two 39 um storage capacitors.

The residual rows are not met. The programmed offset 2 mV inside the top end misses by 2.0 mV,
because the coarse steps approach the clamp geometrically and the fine steps near the end are
small (design review C4). In the samples the worst case is the trip point after the input common
mode moves by dVCM = 25 mV, which grows with the native offset (3.9 mV at -18 mV). Every case also
carries about 0.8 mV between the trip point with the pumps running and with CAL low, whose source
we have not found yet. The faults ``storage_cap_quarter`` (fine step 1.53 mV at tt) is caught;
``input_w_half`` cannot be, while residual_offset fails without it, and ``storage_switch_min_l``
moves the droop by 0.004 mV, because the storage switches are held deep off.

Bench
-----

Bench ``cal`` (``benches/comparator/cal.sp``) runs the whole calibration sequence in one run per
corner and sample, as stages of one transient with ``stop``, ``alter`` and ``resume``, plus two
restarts from ``.ic`` of TP and TN for the refresh cases. Each stop is ``stop when time ge T``
after ``delete all``, because ``stop when time = T`` is missed when no time point lands on T. The
deck sets ``trtol=1`` and ``reltol=3e-4``, because with the default tolerances at a 100 ps step
the regeneration was under-resolved and the schematic showed a false 3.3 mV trip point. Bench
``hold`` (``benches/comparator/hold.sp``) drives to the top end, then holds 100 us four times from
``.ic``: CLK parked low and high, at gmin 1e-15 and 1e-17 S. ``option gmin`` must follow
``reset``, or ``reset`` drops it.
