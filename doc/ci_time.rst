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
