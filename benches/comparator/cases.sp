Comparator calibration cases: the protocol at the held common mode with decision time and energy, and offsets programmed 2 mV inside each end, each followed by a common-mode move and a refresh
.include benches/comparator/bench.inc

.control
* STAGES
* Columns as in sequence.inc. Every calibration and drive starts from TP = TN = VTRIM, as the
* protocol's reset leaves them. The ends are the trip points after 64 coarse cycles from
* mid-trim, and each near-end calibration holds its input 2 mV inside the end of the same run,
* then reads the trip point after the common mode moves by +-dVCM and after a refresh from
* +-dTCM, all against that input.
let vcm_up = vcm + dvcm
let vcm_down = vcm - dvcm
*                                        reset  cal  fast  input   common      end   keep  restart  before  mid  timing
compose mid_trim                 values  0      0    0     0       $&vcm       0     0     0        0       1    0
compose protocol                 values  0      64   16    0       $&vcm       0     0     0        0       1    1
compose to_top                   values  0      64   64    0.2     $&vcm       0     0     0        0       1    0
compose to_bottom                values  0      64   64    (-0.2)  $&vcm       0     0     0        0       1    0
compose near_top                 values  0      64   16    0       $&vcm       1     1     0        0       1    0
compose near_top_up              values  0      0    0     0       $&vcm_up    1     0     0        0       0    0
compose near_top_down            values  0      0    0     0       $&vcm_down  1     0     0        0       0    0
compose near_top_refresh_up      values  0      8    0     0       $&vcm       1     0     1        0       0    0
compose near_top_refresh_down    values  0      8    0     0       $&vcm       1     0     (-1)     0       0    0
compose near_bottom              values  0      64   16    0       $&vcm       (-1)  1     0        0       1    0
compose near_bottom_up           values  0      0    0     0       $&vcm_up    (-1)  0     0        0       0    0
compose near_bottom_down         values  0      0    0     0       $&vcm_down  (-1)  0     0        0       0    0
compose near_bottom_refresh_up   values  0      8    0     0       $&vcm       (-1)  0     1        0       0    0
compose near_bottom_refresh_down values  0      8    0     0       $&vcm       (-1)  0     (-1)     0       0    0
set every_stage = ( mid_trim protocol to_top to_bottom near_top near_top_up near_top_down
+ near_top_refresh_up near_top_refresh_down near_bottom near_bottom_up near_bottom_down
+ near_bottom_refresh_up near_bottom_refresh_down )
set stages = ( $every_stage )

.include benches/comparator/sequence.inc

* ENDS
let native_mv = -1e3 * trip_mid_trim
let trip_top_mv = 1e3 * trip_to_top
let trip_bottom_mv = 1e3 * trip_to_bottom

* RESIDUAL OFFSET
* residual_mv is the protocol's at the held common mode, and residual_near_mv the largest error
* of the near-end cases from their held input.
let residual_mv = 1e3 * abs(trip_protocol - level_protocol)
let residual_near_top_mv = 1e3 * abs(trip_near_top - level_near_top)
let residual_near_top_up_mv = 1e3 * abs(trip_near_top_up - level_near_top_up)
let residual_near_top_down_mv = 1e3 * abs(trip_near_top_down - level_near_top_down)
let residual_near_top_refresh_up_mv = 1e3 * abs(trip_near_top_refresh_up - level_near_top_refresh_up)
let residual_near_top_refresh_down_mv = 1e3 * abs(trip_near_top_refresh_down - level_near_top_refresh_down)
let residual_near_bottom_mv = 1e3 * abs(trip_near_bottom - level_near_bottom)
let residual_near_bottom_up_mv = 1e3 * abs(trip_near_bottom_up - level_near_bottom_up)
let residual_near_bottom_down_mv = 1e3 * abs(trip_near_bottom_down - level_near_bottom_down)
let residual_near_bottom_refresh_up_mv = 1e3 * abs(trip_near_bottom_refresh_up - level_near_bottom_refresh_up)
let residual_near_bottom_refresh_down_mv = 1e3 * abs(trip_near_bottom_refresh_down - level_near_bottom_refresh_down)
let residual_near_mv = max(residual_near_top_mv, residual_near_bottom_mv)
let residual_near_mv = max(residual_near_mv, residual_near_top_up_mv)
let residual_near_mv = max(residual_near_mv, residual_near_top_down_mv)
let residual_near_mv = max(residual_near_mv, residual_near_top_refresh_up_mv)
let residual_near_mv = max(residual_near_mv, residual_near_top_refresh_down_mv)
let residual_near_mv = max(residual_near_mv, residual_near_bottom_up_mv)
let residual_near_mv = max(residual_near_mv, residual_near_bottom_down_mv)
let residual_near_mv = max(residual_near_mv, residual_near_bottom_refresh_up_mv)
let residual_near_mv = max(residual_near_mv, residual_near_bottom_refresh_down_mv)

* DECISION TIME AND ENERGY
let tdec_ns = tdec_protocol
let energy_fj = energy_protocol

* RESULTS
print native_mv
print trip_top_mv
print trip_bottom_mv
print settle_protocol
print settle_near_top
print settle_near_bottom
print residual_mv
print residual_near_top_mv
print residual_near_top_up_mv
print residual_near_top_down_mv
print residual_near_top_refresh_up_mv
print residual_near_top_refresh_down_mv
print residual_near_bottom_mv
print residual_near_bottom_up_mv
print residual_near_bottom_down_mv
print residual_near_bottom_refresh_up_mv
print residual_near_bottom_refresh_down_mv
print residual_near_mv
print tdec_ns
print energy_fj
.endc
.end
