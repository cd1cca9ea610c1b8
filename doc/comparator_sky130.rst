SKY130 comparator core
======================

The core is a StrongARM latch with a clocked NMOS tail, an NMOS input pair, the trim pair on
TP and TN, cross-coupled inverters and four PMOS reset devices. The block has its own
two-stage clock buffer. Each latch node drives two inverters in series, and the second
inverter drives one input of an SR latch of NAND gates, which holds OUTP and OUTN for the
whole cycle. TP and TN are still pins, because the trim nodes, the pump and the storage
capacitors come with calibration.

Latch buffers
-------------

The first schematic hung the NAND inputs straight on the latch nodes. The gate charge of a
NAND input follows the decision its latch holds, so the trip point moved with the previous
decision. The cal bench, which bisects the trip point once after a low decision and once after
a high one, measured 14.45 mV of hysteresis at tt on the schematic (6.94 mV at ss_cold, 23.84 mV
at ff_hot). With two inverters between each latch node and the SR latch it fell to 0.006 mV,
the resolution of the bisection, because reset lifts both latch nodes and every inverter starts
each evaluation from the same state. The bench still prints ``hysteresis_mv`` for information.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
   * - clock buffer, first stage (N, P)
     - 0.42/0.15, 0.42/0.15
   * - clock buffer, second stage (N, P)
     - 0.42/0.15, 0.84/0.15
   * - tail
     - 1.2/0.15
   * - input pair, each
     - 3.0/0.3
   * - trim pair, each
     - 0.5/0.3
   * - NMOS latch, each
     - 0.7/0.15
   * - PMOS latch and the four reset devices, each
     - 0.42/0.15
   * - latch buffers and NAND gates
     - 0.42/0.15

The sizes trade the energy row against the native offset. The clock buffer, latch buffers and
NAND gates are minimum size, because the energy at ff_hot is the tightest row. The input pair
and NMOS latch set the offset spread: 2.0/0.3 and 0.5/0.15 met energy with more margin but gave
a native offset sigma of 19 mV over the 40 samples, which no reasonable trim range covers.

The input common mode is stated as 0.9 to 1.1 V on SKY130, and VTRIM is tied to it. The cal
bench runs at 1.0 V, the middle of that range. The ends of the range are measured with the
calibration cases, where ``cal.residual_mv`` includes them.

Layout
------

The block is drawn by ``rotrim/block/comparator_layout.py`` from the strips of
``rotrim/kit/sky130.py``. Four bands stand on the VSS tap: the tail, the input and trim pairs,
the NMOS latch pair with the NMOS half of the logic, and the PMOS devices in the n-well under the
VDD tap. The core is stacked in series order, so the tail, integration and latch nodes stay
inside the core's own columns, and the clock buffer (left) and the latch buffers and SR latch
(right) sit beside it in the two upper bands. The two halves of the core mirror about the
block's axis. The input pair is drawn AABB with a dummy finger at each end, whose gate is
strapped to its outer column.

Device terminals leave the strips on li1 lines, one per column pitch, and horizontal nets run on
met2 tracks in the channels between bands, packed as in a left-edge channel router. A landing
of mcon, met1 and via1 joins a line to its track. Where their tracks overlap, the two latch
nodes never take neighbouring levels, because they swing apart during regeneration, and neither
do a latch node and the clock or an integration node and an input, which would load or kick one
side of a pair alone.

The wiring capacitance set the floorplan. The figures below are ``comparator.wiring_fF`` from
``signoff run signoff/comparator_sky130.toml --only drc,lvs,pex`` on the working tree while the
floorplan was developed, 2026-12-22, before commit f72757e; those trees were not committed. The
first sizes are those of the first landing's schematic with the latch buffers added, the study
sizes those of a schematic sizing study for energy (input pair 4.0/0.3, latches 1.0/0.15).

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Sizes
     - Wiring (fF)
   * - one row of strips taking turns in x, met1 lines, one met2 track per net
     - first
     - 93.3
   * - NMOS and PMOS rows sharing x, tracks packed left-edge
     - first
     - 67.1
   * - bands in series order, met1 lines
     - study
     - 52.0
   * - bands in series order, li1 lines
     - study
     - 42.2
   * - bands in series order, li1 lines
     - as above
     - 33.1

Figures
-------

From ``signoff run signoff/comparator_sky130.toml`` on commit 10263c3, 2026-12-22, on the
extracted netlist (SIGNOFF OPEN, because the calibration rows are not built yet).

.. list-table::
   :header-rows: 1

   * - Case
     - Decision time (ns)
     - Energy (fJ)
     - Native offset (mV)
   * - tt
     - 1.11
     - 241.2
     - -0.78
   * - ss_cold
     - 2.00
     - 191.3
     - -0.41
   * - ff_hot
     - 0.79
     - 297.8
     - -1.02
   * - tt, 40 samples
     - 1.07 to 1.19
     - 239.5 to 244.1
     - -37.7 to 19.6 (sigma 12.2)

The block measures 265 um2 with 33.1 fF of wiring. The energy at ff_hot is within 1 % of its
limit, so any wiring added to the clock, integration or latch nodes with the trim path must be
paid for elsewhere.

Bench
-----

Bench ``benches/comparator/cal.sp`` runs one transient per corner and sample. It bisects the
trip point over +-200 mV inside the transient with ``stop``, ``alter`` and ``resume``, and
prints the bracket edge when both ends decide alike. Each stop is set as ``stop when time ge T``
after ``delete all``, because ``stop when time = T`` is missed when no time point lands on T. A
50 ohm and 1 pF filter on each input turns each ``alter`` step into a smooth settling. The
decision time and energy are taken on 16 cycles whose input lies 1 mV past the trip point of the
decision held, so the output toggles every cycle. CLK is driven through an inverter on its own
supply, whose charge is counted with that of VDD and VTRIM.
