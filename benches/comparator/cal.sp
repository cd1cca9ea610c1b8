Comparator offset calibration, short form: power-up, memory, pump steps, trim range, calibrations from the ends, common-mode move, refresh, decision time and energy
.include benches/comparator/bench.inc

.control
* STAGES
* Columns as in sequence.inc. mid_trim and coarse_down start from TP = TN = VTRIM, so no
* calibrated trim is left on them whatever the corner. fine_up, fine_down and coarse_up each
* take one step from the trim that the stage before left, and each step is read against that
* stage's trip point. coarse_up and to_top together make 64 coarse cycles from mid-trim, as do
* coarse_down and to_bottom. At power-up RST is high from time 0, so 49 reset cycles hold it for
* 506 ns. The memory stages bisect the calibrated trip point of power-up again, at the same trim.
* The common-mode move and the refresh follow the calibration from the bottom end, whose trim
* stands farthest from mid-trim in a sample with a large native offset.
let vcm_up = vcm + dvcm
let vcm_down = vcm - dvcm
*                            reset  cal  fast  input   common        end   keep  restart  before  mid  timing
compose power_up     values  49     64   16    0       $&vcm         0     0     0        0        0    0
compose memory_up    values  0      0    0     0       $&vcm         0     0     0        1        0    0
compose memory_down  values  0      0    0     0       $&vcm         0     0     0        (-1)     0    0
compose mid_trim     values  0      0    0     0       $&vcm         0     0     0        0        1    0
compose fine_up      values  0      1    0     0.2     $&vcm         0     0     0        0        0    0
compose fine_down    values  0      1    0     (-0.2)  $&vcm         0     0     0        0        0    0
compose coarse_up    values  0      1    1     0.2     $&vcm         0     0     0        0        0    0
compose to_top       values  0      63   63    0.2     $&vcm         0     0     0        0        0    0
compose from_top     values  0      64   16    0       $&vcm         0     0     0        0        0    0
compose coarse_down  values  0      1    1     (-0.2)  $&vcm         0     0     0        0        1    0
compose to_bottom    values  0      63   63    (-0.2)  $&vcm         0     0     0        0        0    0
compose from_bottom  values  0      64   16    0       $&vcm         0     1     0        0        0    0
compose common_up    values  0      0    0     0       $&vcm_up      0     0     0        0        0    0
compose common_down  values  0      0    0     0       $&vcm_down    0     0     0        0        0    0
compose refresh_up   values  0      8    0     0       $&vcm         0     0     1        0        0    0
compose refresh_down values  0      8    0     0       $&vcm         0     0     (-1)     0        0    1
set every_stage = ( power_up memory_up memory_down mid_trim fine_up fine_down coarse_up to_top
+ from_top coarse_down to_bottom from_bottom common_up common_down refresh_up refresh_down )
set stages = ( $every_stage )

.include benches/comparator/sequence.inc

* STEPS AND SPAN
* A step below the resolution of the bisection is taken at that resolution, so the ratio
* stays finite.
let native_mv = -1e3 * trip_mid_trim
let fine_up_mv = 1e3 * abs(trip_fine_up - trip_mid_trim)
let fine_down_mv = 1e3 * abs(trip_fine_down - trip_fine_up)
let coarse_up_mv = 1e3 * abs(trip_coarse_up - trip_fine_down)
let coarse_down_mv = 1e3 * abs(trip_coarse_down - trip_mid_trim)
let step_mv = max(fine_up_mv, fine_down_mv)
let step_ratio = max(coarse_up_mv, coarse_down_mv) / max(min(fine_up_mv, fine_down_mv), 1e3 * resolution)
let trip_top_mv = 1e3 * trip_to_top
let trip_bottom_mv = 1e3 * trip_to_bottom
let span_mv = 1e3 * min(abs(trip_to_top - trip_mid_trim), abs(trip_to_bottom - trip_mid_trim))
let settle_cycles = max(settle_from_top, settle_from_bottom)

* MEMORY
* The calibrated trip point moved by a large input in the cycle before each test.
let memory_up_mv = 1e3 * abs(trip_memory_up - trip_power_up)
let memory_down_mv = 1e3 * abs(trip_memory_down - trip_power_up)
let memory_mv = max(memory_up_mv, memory_down_mv)

* RESIDUAL OFFSET
* residual_mv is the specification's: after the protocol from each end and from power-up. The
* common-mode move and the refresh are rows of their own with the same limit.
let residual_power_up_mv = 1e3 * abs(trip_power_up - level_power_up)
let residual_from_top_mv = 1e3 * abs(trip_from_top - level_from_top)
let residual_from_bottom_mv = 1e3 * abs(trip_from_bottom - level_from_bottom)
let residual_mv = max(residual_power_up_mv, max(residual_from_top_mv, residual_from_bottom_mv))
let residual_common_up_mv = 1e3 * abs(trip_common_up - level_common_up)
let residual_common_down_mv = 1e3 * abs(trip_common_down - level_common_down)
let residual_common_mv = max(residual_common_up_mv, residual_common_down_mv)
let residual_refresh_up_mv = 1e3 * abs(trip_refresh_up - level_refresh_up)
let residual_refresh_down_mv = 1e3 * abs(trip_refresh_down - level_refresh_down)
let residual_refresh_mv = max(residual_refresh_up_mv, residual_refresh_down_mv)

* DECISION TIME AND ENERGY
let tdec_ns = tdec_refresh_down
let energy_fj = energy_refresh_down

* RESULTS
print native_mv
print trip_top_mv
print trip_bottom_mv
print fine_up_mv
print fine_down_mv
print coarse_up_mv
print coarse_down_mv
print settle_power_up
print settle_from_top
print settle_from_bottom
print residual_power_up_mv
print residual_from_top_mv
print residual_from_bottom_mv
print residual_mv
print residual_common_up_mv
print residual_common_down_mv
print residual_common_mv
print residual_refresh_up_mv
print residual_refresh_down_mv
print residual_refresh_mv
print memory_up_mv
print memory_down_mv
print memory_mv
print settle_cycles
print span_mv
print step_mv
print step_ratio
print tdec_ns
print energy_fj
.endc
.end
