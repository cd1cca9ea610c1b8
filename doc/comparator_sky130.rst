SKY130 calibrated comparator
============================

The core is a StrongARM latch with a clocked NMOS tail, an NMOS input pair, a trim pair on the
internal trim nodes TP and TN, cross-coupled inverters and four PMOS reset devices, behind its
own two-stage clock buffer. Each latch node drives one inverter, and the two inverters set an SR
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
     - mid-trim reference, tied to the input's common-mode reference and decoupled by at least
       100 pF at the pin

Calibration
-----------

RST is held for at least 500 ns at power-up. The reset gate's time constant into 3 pF is about
60 ns at tt, so 500 ns is more than five time constants at ss_cold. With the wanted input held,
CAL is then high for 64 cycles with FAST high for the first 16. OUTP high moves TP down and TN
up, so the loop stops where the trip point equals the held input (0 V to cancel the offset, or a
programmed offset). A refresh is 8 fine cycles.

The design is calibrated at the signal's common mode, anywhere from 0.9 to 1.1 V. After a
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
pumped past the level its kicked pump node reaches, so the coarse pump, whose kick capacitor is a
fifth of its total, stops at a symmetric clamp of about 0.35 V around VTRIM. The fine pump has no
hold capacitor, so its kick is larger and its steps stay nearly equal across the range.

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
settled within 0.2 mV. The design asks for 100 pF, and bench ``cal`` has it.

Each trim device is two 0.42/0.3 gates in series, which lowers the trim gain by about a
quarter from the single 0.42/0.5 device of the previous landing (span 52 mV instead of 70 mV at
tt) and the fine step with it (0.35 mV instead of 0.44 mV). One gate column of the layout holds
at most about 0.5 um of gate length, so the longer device is drawn as a stack.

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
   * - trim pair, each side two in series
     - 0.42/0.3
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

The trim gain is about 0.09 mV of trip point per mV of TP - TN. The energy at ff_hot set the core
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

Four findings on the extracted netlist set the layout:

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
- Long pump-node tracks coupled to the kick lines and made the fine step 0.65 mV. The fine
  switches now sit at the outer end of the row, under the fine capacitors, which shortened those
  tracks, and the storage capacitors grew from 37 to 39 um.

Figures
-------

From ``signoff run signoff/comparator_sky130.toml`` on the working tree of this landing, before
its commit, 2026-12-23, on the extracted netlist (SIGNOFF FAIL: the Monte Carlo fine step and
step ratio are open in ``signoff/pending``, with the rows not built yet). ``.ci/run`` on a
fresh clone of commit 1a149f2 reproduced every figure exactly. The hold figures are at 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt, 40 samples
   * - cal.residual_mv
     - 0.85
     - 0.87
     - 0.66
     - 0.29 to 1.09
   * - cal.settle_cycles
     - 6
     - 9
     - 5
     - 6 to 10
   * - cal.span_mv
     - 52.1
     - 44.1
     - 55.3
     - 46.0 to 59.0
   * - cal.step_mv
     - 0.35
     - 0.29
     - 0.38
     - 0.23 to 0.50
   * - cal.step_ratio
     - 23.4
     - 15.2
     - 23.6
     - 19.8 to 47.9
   * - cal.tdec_ns
     - 1.43
     - 2.60
     - 1.00
     - 1.38 to 1.49
   * - cal.energy_fj
     - 234.7
     - 185.5
     - 293.3
     - 233.6 to 236.7
   * - hold.droop_mv
     - 0.255
     - 0.253
     - 0.278
     - 0.252 to 0.264
   * - native offset (mV, information)
     - -0.60
     - -0.31
     - -0.84
     -

The common-mode drift in hold is -0.24 mV per 100 us at tt (2.4 V/s), so with dTCM = 10 mV
T_full is about 4 ms at 85 C. The block measures 6934 um2, most of it the two 39 um storage
capacitors.

Every residual case is met at the corners and in the samples. Two Monte Carlo rows are not:
the fine step reads 0.503 mV in one sample and the step ratio 47.9 and 41.4 in two. In those
samples the two fine steps differ although the trim nodes move equally. In sample 19, TP - TN
moved by 3.75 mV each way, and the trip point moved by 0.231 mV up and 0.160 mV down. The same
state read 3.88 mV with the deck's search and 3.70 mV with a plain 16-step bisection (hand runs
of sample 19), so the trip point of such a sample depends on the cycles before it. A probe
deck run by hand (not committed) bisected the mid-trim state three ways: each test after a
near-trip input, and each test after a cycle at +200 mV or at -200 mV. In sample 19 the first
read 3.74 mV and the other two 4.22 mV, with the tail starting the evaluation at 0.43 V and
0.48 V and the middle nodes of the trim stacks moving by 17 to 30 mV with it. The sign of the
earlier input does not matter, only its size. Over four seeds the difference was 0.11 to 0.37 mV
with the stacked trim devices, and at most 0.02 mV over three seeds on the extracted netlist of
the previous landing, whose trim devices are single 0.42/0.5 gates (its fourth sample lay outside
the probe's +-20 mV). The stacks' floating middle nodes bring the memory. The nominal corners
show no difference between the two steps (0.34 and 0.35 mV at tt), because there the memory
moves both sides alike.

A PMOS from each middle node to VDD, on during reset, was tried by hand on the extracted
netlist. It removed the memory (0.016 mV in sample 19), but the energy at ff_hot rose to
301.8 fJ, over the 300 fJ row, and the fine steps of sample 19 stayed unequal (0.211 and
0.082 mV) while those of sample 27 became equal. The memory is therefore one cause of the
unequal steps, not the only one, and the devices were not kept.

The fault ``storage_cap_quarter`` is caught by the fine step (1.05 to 1.37 mV), and
``input_w_half`` by the residual (17.8 to 31.7 mV), because its native offset lies beyond the
clamped range. ``storage_switch_min_l`` moves the droop at ff_hot from 0.278 to 0.282 mV, because
the storage switches are held deep off, and stays listed.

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

Each bisection first tests the two edges of the +-200 mV bracket. A stage whose held input lies
inside the bracket then tests that input -4 mV and +4 mV, because a calibrated trip point lies a
few steps from it, and the search ends when the bracket is narrower than 24 uV. A calibrated
stage takes 13 decisions instead of the 18 of a plain 16-step bisection. A mismatch sample skips
the two calibrations at the ends of the common-mode range, which the corners cover, as the
specification's method states. The deck learns that it runs a sample from ``MC_MM_SWITCH``,
which ``signoff`` sets.
