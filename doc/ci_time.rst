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
