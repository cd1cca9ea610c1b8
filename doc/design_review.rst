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
     - hold bench, droop rows (issue 3 for SKY130, issue 4 for SG13G2); not built yet
   * - R2
     - Reset cannot set mid-trim, and no bench sees it
     - blocks residual_offset
     - Reset transmission gate sized for five time constants at ss_cold; power-up start with uic
     - cal bench power-up case in residual_offset and settle (issue 3); not built yet
   * - R3
     - The minimum-L patch fails no row when the switch is held deep off
     - blocks a fault
     - Storage switch off at Vgs = 0 with its far side at a pump rail; SG13G2 switch by study
     - storage_switch_min_l fault on droop (issues 3 and 4); not built yet
   * - R4
     - The drive to the ends never reaches them
     - blocks a fault and settle
     - Pump keeps TP + TN and stops at a symmetric clamp around VTRIM
     - trim_range, settle, input_w_half fault (issue 3); not built yet
   * - R5
     - A figure without a value voids the run
     - breaks CI
     - Settle prints 65, bisection prints the bracket edge, decision time on a toggling sequence
     - bench tests of the cal deck (issues 2 and 3); not built yet
   * - R6
     - Coarse step has no upper bound
     - blocks residual_offset and a fault
     - Fine step at most 0.5 mV, coarse at most 38 fine steps, at every corner
     - fine_step and step_ratio rows, storage_cap_quarter fault (issue 3); not built yet
   * - R7
     - CI over 60 minutes on two cores
     - breaks CI
     - Trimmed array for the trim store Monte Carlo; state carried by stop, alter, resume
     - doc/ci_time.rst at each landing
   * - R8
     - Energy row leaves out the clock drive
     - degrades a figure
     - Own clock buffer in the block; bench drives CLK through an inverter on a measured supply
     - the clock buffer is in cells/sky130/comparator.spice; the energy rows need bench cal (issue 2), not built yet
   * - R9
     - gmin cross-check fails a good design and is empty on SG13G2
     - breaks CI
     - Droop at gmin 1e-15 S and 1e-17 S agrees within 0.05 mV; SG13G2 bench says gmin is ignored
     - hold bench test (issues 3 and 4); not built yet
   * - R10
     - Model tracking in percent of a trip point near zero
     - breaks CI
     - Error taken over the transistor-level trim span
     - model_tracking row; not built yet
