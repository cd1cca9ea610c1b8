Comparator offset calibration: power-up, memory, trim range, pump steps, calibration cases, decision time and energy
.param vdd=1.8
.param vcm=1.0
.param vcm_low=0.95
.param vcm_high=1.05
.param dvcm=15m
.param dtcm=10m
.param tp_start=0
.param tn_start=0
.param trim_shift=0
.csparam vcm={vcm} vcm_low={vcm_low} vcm_high={vcm_high} dvcm={dvcm} dtcm={dtcm}
* signoff sets MC_MM_SWITCH to 1 in a mismatch sample and to 0 at a corner.
.csparam sampled={MC_MM_SWITCH}

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vclockdrive CLOCKDRIVE 0 {vdd}
vcm CMSET 0 {vcm}
vtrim TRIMSET 0 {vcm}

* INPUT
* The differential input is split evenly about CM, because an input on INP alone moves the
* input common mode by half of it and skews the two ends of the trim range.
vdiff DIFF 0 dc 0
eplus SETP CM DIFF 0 0.5
eminus SETN CM DIFF 0 -0.5

* CONTROLS
vrst RSTSET 0 dc {vdd}
vcal CALSET 0 dc 0
vfast FASTSET 0 dc 0

* FILTERS
* alter steps a source between two time points without a breakpoint, which upsets the
* integrator. Every DC source that the control section alters reaches the circuit through a
* 50 ps filter, so each step becomes a smooth settling, complete in 1 ns.
rcm CMSET CM 50
ccm CM 0 1p
* VTRIM is driven as the pin table states a reference drives it, through 500 Ohm and with no
* capacitance beyond the block's own.
rtrim TRIMSET TRIM 500
rinp SETP INP 50
rinn SETN INN 50
cinp INP CM 1p
cinn INN CM 1p
rrst RSTSET RST 50
crst RST 0 1p
rcal CALSET CAL 50
ccal CAL 0 1p
rfast FASTSET FAST 50
cfast FAST 0 1p

* CLOCK DRIVER
vclockin CLOCKIN 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)
xdriven CLK CLOCKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrivep CLK CLOCKIN CLOCKDRIVE CLOCKDRIVE sky130_fd_pr__pfet_01v8 w=2 l=0.15

* TIMING MARKS
* The corners of this triangle are breakpoints at 4 ns and 9 ns into every cycle, where the
* control section stops. Between clock edges the time step grows to 1 ns, and without them a
* stop could land that late.
vmark MARK 0 pulse(0 1 6n 5n 5n 0 10n)
rmark MARK 0 1k

* DEVICE UNDER TEST
xdut VDD VSS CLK INP INN OUTP OUTN CAL FAST RST TRIM comparator
cloadp OUTP 0 5f
cloadn OUTN 0 5f
* The storage capacitors return to VTRIM. TRIM starts at its level, so at power-up the reset
* path alone brings TP and TN up from 0 V. A restart sets TRIM to the stage's common mode.
.ic v(xdut.TP)={tp_start} v(xdut.TN)={tn_start} v(TRIM)={vcm + trim_shift}

* ACCURACY
* At the default tolerances the regeneration is under-resolved, and with a 100 ps step the trip
* point of the symmetric schematic came out 3.3 mV off zero at tt. The cycles that only move the
* trim (resets, and stages of more than 16 pump or reset cycles) run at these tolerances. Every
* bisection, single pump step, refresh, decision time and energy runs at the tight ones of the
* control section, in transients restarted from TP, TN and TRIM. Against the deck's converged
* reference (doc/ci_time.rst, Accuracy of bench cal) the loose setting alone read the ends of the
* trim up to 0.29 mV off, and pumping at reltol=1e-3 moved the calibrations near the ends by up
* to 0.7 mV. tests/accuracy.py compares every sign-off run with the reference.
.option trtol=1 reltol=3e-4

.control
save v(CLK) v(OUTP) v(OUTN) v(VDD) v(CLOCKDRIVE) v(CM) v(TRIM) v(xdut.TP) v(xdut.TN) i(vdd) i(vclockdrive) i(vtrim)

* TIMING
* Cycle k evaluates from first_edge + k * period. The control pins change 4 ns into the
* evaluation, after the decision and before the pump runs, so no pump phase is ever cut short.
* The decision is read, and the next input set, 1 ns before the next edge.
let period = 10n
let first_edge = 2n
let control_delay = 4n
let read_delay = 9n

* TOLERANCES
let loose_reltol = 3e-4
let loose_trtol = 1
let loose_step = 1n
let tight_reltol = 3e-5
let tight_trtol = 1
let tight_step = 1n

* BISECTION
* After the two edges, a stage whose held input lies inside the bracket probes that input
* +-window first, because a calibrated trip point lies within a few steps of it. The search
* ends when the bracket is narrower than the resolution.
let bracket = 0.2
let steps = 14
let resolution = 2 * bracket / 2^steps
let window = 4m

* STAGES
* Each stage holds RST high, then CAL with the input held (FAST for the first of those cycles),
* and then bisects the trip point with CAL low. The end column holds the input 2 mV inside the
* trip point at the top (1) or bottom (-1) end of the trim range instead. keep saves TP and TN,
* and restart starts a new transient from them, both moved up (1) or down (-1) by dTCM.
* mid_trim and coarse_down (the mid column) start a new transient with TP and TN at VTRIM and
* RST high, which RST releases at the first test or pump cycle, so no calibrated trim is left on
* them whatever the corner. fine_up, fine_down and coarse_up each take one step from the trim
* that the stage before left, and each step is read against that stage's trip point. A
* calibration that only needs a start near mid-trim is reset for 200 ns, or 500 ns after an end.
* At power-up RST is high from time 0, so 49 reset cycles hold it for 506 ns. coarse_up and
* to_top together make 64 coarse cycles from mid-trim, as do coarse_down and to_bottom.
* The memory stages bisect the calibrated trip point of power-up again, at the same trim, with
* every test cycle preceded by one cycle at +bracket (1) or -bracket (-1) in the before column,
* windowed around the trip point of power-up.
let inside = 2m
let vcm_up = vcm + dvcm
let vcm_down = vcm - dvcm
*                            reset  cal  fast  input   common        end   keep  restart  before  mid
compose power_up     values  49     64   16    0       $&vcm         0     0     0        0        0
compose memory_up    values  0      0    0     0       $&vcm         0     0     0        1        0
compose memory_down  values  0      0    0     0       $&vcm         0     0     0        (-1)     0
compose mid_trim     values  0      0    0     0       $&vcm         0     0     0        0        1
compose fine_up      values  0      1    0     0.2     $&vcm         0     0     0        0        0
compose fine_down    values  0      1    0     (-0.2)  $&vcm         0     0     0        0        0
compose coarse_up    values  0      1    1     0.2     $&vcm         0     0     0        0        0
compose to_top       values  0      63   63    0.2     $&vcm         0     0     0        0        0
compose from_top     values  0      64   16    0       $&vcm         0     0     0        0        0
compose coarse_down  values  0      1    1     (-0.2)  $&vcm         0     0     0        0        1
compose to_bottom    values  0      63   63    (-0.2)  $&vcm         0     0     0        0        0
compose from_bottom  values  0      64   16    0       $&vcm         0     1     0        0        0
compose common_up    values  0      0    0     0       $&vcm_up      0     0     0        0        0
compose common_down  values  0      0    0     0       $&vcm_down    0     0     0        0        0
compose common_low   values  20     64   16    0       $&vcm_low     0     0     0        0        0
compose common_high  values  20     64   16    0       $&vcm_high    0     0     0        0        0
compose near_top     values  20     64   16    0       $&vcm         1     0     0        0        0
compose near_bottom  values  50     64   16    0       $&vcm         (-1)  0     0        0        0
compose refresh_up   values  0      8    0     0       $&vcm         0     0     1        0        0
compose refresh_down values  0      8    0     0       $&vcm         0     0     (-1)     0        0
set stages = ( power_up memory_up memory_down mid_trim fine_up fine_down coarse_up to_top from_top
+ coarse_down to_bottom from_bottom common_up common_down common_low common_high near_top
+ near_bottom refresh_up refresh_down )

* A mismatch sample is calibrated at the middle of the common-mode range only, and the ends of
* the range are left to the corners.
set every_stage = ( $stages )
if sampled ne 0
  set stages = ( power_up memory_up memory_down mid_trim fine_up fine_down coarse_up to_top
+ from_top coarse_down to_bottom from_bottom common_up common_down near_top near_bottom
+ refresh_up refresh_down )
end

* STATE
* Vectors made during a transient belong to its plot and are gone after the next tran, so
* whatever a stage carries across a restart is made here.
let cycles = 1
foreach stage $every_stage
  let trip_$stage = 0
  let level_$stage = 0
  let settle_$stage = 65
end
foreach stage $stages
  let row = $stage
  let cycles = cycles + row[0] + row[1] + (steps + 6) * (1 + (row[8] ne 0))
end
* The decision-time and energy cycles after the stages take 20 cycles more.
let tran_stop = first_edge + (cycles + 22) * period
let cycle = 0
let rst_on = 1
let cal_on = 0
let fast_on = 0
let clock_on = 1
let logic_high = 0
let tp_kept = 0
let tn_kept = 0
let trim_kept = 0
* Every variable of the stage loop is made here too, because a bisection may restart.
foreach name row moving restart_input reset_cycles pump_cycles fast_cycles level common end_trip toward_mid first_test test settle previous finished bracketed windowed
  let $name = 0
end
foreach name step priming tested want_rst want_cal want_fast control_time setting decision want_clock clock_low index decide_high low high trip max_step
  let $name = 0
end
let row = power_up
let tolerance = 1
let restart_to = 0
let restart_tp = 0
let restart_tn = 0
let restart_trim = 0
let restart_rst = 0
let restart_input = 0

* STOPS
* Every transient must reach the time that it was stopped for, within 1 ps of rounding. One that
* ends short, as a run aborted by "Timestep too small" does (a later resume then starts a new
* transient from 0), or as one whose stop lies past tran_stop does, is counted, and a run with
* any prints no figure.
let short_stops = 0

* POWER-UP
* Everything starts at 0 V. The first cycle only sets the SR latch.
let read_time = first_edge + read_delay
stop when time ge $&read_time
tran 100p $&tran_stop 0 1n uic
let short_stops = short_stops + (time[length(time) - 1] lt read_time - 1p)
let logic_high = v(VDD)[length(time) - 1]

foreach stage $stages
  let row = $stage

  * RESTARTS
  * A stage that drives the trim for more than 16 cycles starts a loose transient from the trim
  * that the stage before left, and its bisection a tight one.
  let moving = ((row[0] + row[1]) gt 16) and (row[7] eq 0) and (row[9] eq 0)
  let restart_to = 0
  let restart_input = row[3]
  if moving and (tolerance eq 2)
    let restart_to = 1
    let restart_tp = v(xdut.TP)[length(time) - 1]
    let restart_tn = v(xdut.TN)[length(time) - 1]
    let restart_trim = v(TRIM)[length(time) - 1]
    let restart_rst = 0
  end
  if row[7] ne 0
    let restart_to = 2
    let tp_start = tp_kept + row[7] * dtcm
    let tn_start = tn_kept + row[7] * dtcm
    let restart_tp = tp_start
    let restart_tn = tn_start
    let restart_trim = trim_kept
    let restart_rst = 0
    let restart_input = 0
  end
  if row[9] ne 0
    let restart_to = 2
    let restart_tp = row[4]
    let restart_tn = row[4]
    let restart_trim = row[4]
    let restart_rst = 1
    let restart_input = 0
  end

  * HELD INPUT AND COMMON MODE
  let reset_cycles = row[0]
  let pump_cycles = row[1]
  let fast_cycles = row[2]
  let level = row[3]
  let common = row[4]
  if row[5] ne 0
    let end_trip = trip_to_top
    if row[5] lt 0
      let end_trip = trip_to_bottom
    end
    let toward_mid = (trip_mid_trim gt end_trip) - (trip_mid_trim lt end_trip)
    let level = end_trip + toward_mid * inside
  end
  if row[8] ne 0
    let level = trip_power_up
  end
  alter vcm dc = $&common
  alter vtrim dc = $&common

  * CYCLES
  let first_test = reset_cycles + pump_cycles + 1
  let test = 0
  let settle = 65
  let previous = 0
  let finished = 0
  let bracketed = 0
  let windowed = abs(level) lt (bracket - window)
  let step = 0
  let priming = 0
  while finished eq 0

    * RESTART
    * TRIM restarts where it was kept, because the storage capacitors hold TP and TN against it
    * and the 500 Ohm source leaves it 2 mV under VTRIM while the comparator runs. reset puts
    * every source back to its netlist value, so the pins, the common mode and the input are
    * set again before the transient. The DC solution leaves the SR latch metastable,
    * and the first cycle only sets it.
    if restart_to ne 0
      alterparam tp_start = $&restart_tp
      alterparam tn_start = $&restart_tn
      let trim_shift = restart_trim - vcm
      alterparam trim_shift = $&trim_shift
      reset
      let tolerance = restart_to
      if tolerance eq 2
        option reltol=$&tight_reltol trtol=$&tight_trtol
        let max_step = tight_step
      else
        option reltol=$&loose_reltol trtol=$&loose_trtol
        let max_step = loose_step
      end
      let setting = restart_rst * logic_high
      alter vrst dc = $&setting
      alter vcm dc = $&common
      alter vtrim dc = $&common
      alter vdiff dc = $&restart_input
      let rst_on = restart_rst
      let cal_on = 0
      let fast_on = 0
      let clock_on = 1
      let cycle = 0
      let read_time = first_edge + read_delay
      delete all
      stop when time ge $&read_time
      tran 100p $&tran_stop 0 $&max_step
      let short_stops = short_stops + (time[length(time) - 1] lt read_time - 1p)
      let restart_to = 0
    end

    * NEXT INPUT
    * In a memory stage the cycles from the first test on alternate between a priming cycle at
    * the before column's input and a bisection test.
    if (row[8] ne 0) and ((step + 1) ge first_test)
      let priming = 1 - priming
    end
    if priming
      let tested = row[8] * bracket
      alter vdiff dc = $&tested
    end
    if (priming eq 0) and ((step eq 0) or ((step + 1) ge first_test))
      let tested = level
      if (step + 1) ge first_test
        let tested = bracket
        if test eq 1
          let tested = -bracket
        end
        if test ge 2
          let tested = (low + high) / 2
          if windowed and (test eq 2)
            let tested = level - window
          end
          if windowed and (test eq 3) and (high gt level + window)
            let tested = level + window
          end
        end
      end
      alter vdiff dc = $&tested
    end
    let step = step + 1
    let cycle = cycle + 1

    * CONTROL PINS
    let want_rst = step le reset_cycles
    let want_cal = (step gt reset_cycles) and (step lt first_test)
    let want_fast = (step gt reset_cycles) and (step le reset_cycles + fast_cycles)
    if (want_rst ne rst_on) or (want_cal ne cal_on) or (want_fast ne fast_on)
      let control_time = first_edge + cycle * period + control_delay
      delete all
      stop when time ge $&control_time
      resume
      let short_stops = short_stops + (time[length(time) - 1] lt control_time - 1p)
      let rst_on = want_rst
      let cal_on = want_cal
      let fast_on = want_fast
      let setting = rst_on * logic_high
      alter vrst dc = $&setting
      let setting = cal_on * logic_high
      alter vcal dc = $&setting
      let setting = fast_on * logic_high
      alter vfast dc = $&setting
    end

    * DECISION
    if (step ge reset_cycles) or (step eq 1)
      let read_time = first_edge + cycle * period + read_delay
      delete all
      stop when time ge $&read_time
      resume
      let short_stops = short_stops + (time[length(time) - 1] lt read_time - 1p)
      let decision = v(OUTP)[length(time) - 1] gt v(OUTN)[length(time) - 1]

      * CLOCK
      * CLK is parked low from the second reset cycle to the last, which saves most of their time
      * steps. The low level of the driver's input is raised while that input is high, so its
      * waveform stays continuous. The pulse here must match vclockin.
      let want_clock = (step + 1) gt reset_cycles
      if want_clock ne clock_on
        let clock_on = want_clock
        let clock_low = (1 - clock_on) * logic_high
        alter @vclockin[pulse] = [ $&logic_high $&clock_low 2n 50p 50p 4.95n 10n ]
      end

      * SETTLE
      if (step gt reset_cycles) and (step lt first_test)
        let index = step - reset_cycles
        if (index gt 1) and (decision ne previous) and (settle eq 65)
          let settle = index
        end
        let previous = decision
      end

      * BISECTION
      if (step ge first_test) and (priming eq 0)
        if test eq 0
          let decide_high = decision
        end
        if test eq 1
          let low = -bracket
          let high = bracket
          if decision eq decide_high
            let finished = 1
          else
            let bracketed = 1
          end
        end
        if test ge 2
          if decision eq decide_high
            let high = tested
          else
            let low = tested
          end
          if ((high - low) le (1.01 * resolution)) or (test ge (steps + 5))
            let finished = 1
          end
        end
        let test = test + 1
      end

      * The first test has RST and CAL low and the pump idle, so the bisection goes on from here
      * at the tight tolerances.
      if moving and (step eq first_test)
        let restart_to = 2
        let restart_tp = v(xdut.TP)[length(time) - 1]
        let restart_tn = v(xdut.TN)[length(time) - 1]
        let restart_trim = v(TRIM)[length(time) - 1]
        let restart_rst = 0
        let restart_input = tested
      end
    end
  end

  * TRIP POINT
  * Both edges decide alike: the trip point lies beyond the edge that decides like the other.
  if bracketed
    let trip = (low + high) / 2
  else
    if decide_high
      let trip = -bracket
    else
      let trip = bracket
    end
  end
  let trip_$stage = trip
  let level_$stage = level
  let settle_$stage = settle
  if row[6] ne 0
    let tp_kept = v(xdut.TP)[length(time) - 1]
    let tn_kept = v(xdut.TN)[length(time) - 1]
    let trim_kept = v(TRIM)[length(time) - 1]
  end
end

* TOGGLING SEQUENCE
* Each level is 1 mV past the trip point of the last stage, so the output toggles every cycle.
* A trip point beyond the bracket cannot be passed by 1 mV, so that side takes the full input
* swing instead and the sequence still toggles.
let swing = v(CM)[0]
let rise_level = trip + 1m
let fall_level = trip - 1m
if bracketed eq 0
  if trip gt 0
    let rise_level = swing
  else
    let fall_level = -swing
  end
end

alter vdiff dc = $&fall_level
let cycle = cycle + 1
let read_time = first_edge + cycle * period + read_delay
delete all
stop when time ge $&read_time
resume
let short_stops = short_stops + (time[length(time) - 1] lt read_time - 1p)
let sequence_start = cycle + 1
let rising = 1
let index = 0
while index < 18
  if rising
    alter vdiff dc = $&rise_level
  else
    alter vdiff dc = $&fall_level
  end
  let rising = 1 - rising
  let cycle = cycle + 1
  let read_time = first_edge + cycle * period + read_delay
  delete all
  stop when time ge $&read_time
  resume
  let short_stops = short_stops + (time[length(time) - 1] lt read_time - 1p)
  let index = index + 1
end
let end_time = first_edge + (cycle + 1) * period - 0.5n
delete all
stop when time ge $&end_time
resume
let short_stops = short_stops + (time[length(time) - 1] lt end_time - 1p)
if short_stops gt 0
  echo cal: $&short_stops transients ended before their stop time and no figure is printed
  quit
end

* DECISION TIME
* The first two cycles after two settling cycles, one of each polarity. The later of the two
* outputs completes the decision.
let half = v(VDD)[0] / 2
let edge_up = first_edge + (sequence_start + 2) * period - 1n
let edge_down = edge_up + period
meas tran up_p trig v(CLK) val=$&half rise=1 td=$&edge_up targ v(OUTP) val=$&half rise=1 td=$&edge_up
meas tran up_n trig v(CLK) val=$&half rise=1 td=$&edge_up targ v(OUTN) val=$&half fall=1 td=$&edge_up
meas tran down_p trig v(CLK) val=$&half rise=1 td=$&edge_down targ v(OUTP) val=$&half fall=1 td=$&edge_down
meas tran down_n trig v(CLK) val=$&half rise=1 td=$&edge_down targ v(OUTN) val=$&half rise=1 td=$&edge_down
let tdec_ns = 1e9 * max(max(up_p, up_n), max(down_p, down_n))

* ENERGY
* Each source is charged at its own voltage. Charge pushed back into VTRIM earns no credit,
* because a real reference cannot return it to VDD.
let energy_from = first_edge + (sequence_start + 2) * period - 0.5n
let energy_to = energy_from + 16 * period
meas tran charge_vdd integ i(vdd) from=$&energy_from to=$&energy_to
meas tran charge_clock integ i(vclockdrive) from=$&energy_from to=$&energy_to
meas tran charge_trim integ i(vtrim) from=$&energy_from to=$&energy_to
let trim_drawn = -charge_trim * (charge_trim lt 0)
let energy_fj = 1e15 * (-v(VDD)[0] * charge_vdd - v(CLOCKDRIVE)[0] * charge_clock + v(TRIM)[0] * trim_drawn) / 16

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
let residual_power_up_mv = 1e3 * abs(trip_power_up - level_power_up)
let residual_from_top_mv = 1e3 * abs(trip_from_top - level_from_top)
let residual_from_bottom_mv = 1e3 * abs(trip_from_bottom - level_from_bottom)
let residual_near_top_mv = 1e3 * abs(trip_near_top - level_near_top)
let residual_near_bottom_mv = 1e3 * abs(trip_near_bottom - level_near_bottom)
let residual_common_up_mv = 1e3 * abs(trip_common_up - level_common_up)
let residual_common_down_mv = 1e3 * abs(trip_common_down - level_common_down)
let residual_common_low_mv = 1e3 * abs(trip_common_low - level_common_low)
let residual_common_high_mv = 1e3 * abs(trip_common_high - level_common_high)
let residual_refresh_up_mv = 1e3 * abs(trip_refresh_up - level_refresh_up)
let residual_refresh_down_mv = 1e3 * abs(trip_refresh_down - level_refresh_down)
let residual_mv = max(residual_power_up_mv, max(residual_from_top_mv, residual_from_bottom_mv))
let residual_mv = max(residual_mv, max(residual_near_top_mv, residual_near_bottom_mv))
let residual_mv = max(residual_mv, max(residual_common_up_mv, residual_common_down_mv))
if sampled eq 0
  let residual_mv = max(residual_mv, max(residual_common_low_mv, residual_common_high_mv))
end
let residual_mv = max(residual_mv, max(residual_refresh_up_mv, residual_refresh_down_mv))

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
print settle_near_top
print settle_near_bottom
print residual_power_up_mv
print residual_from_top_mv
print residual_from_bottom_mv
print residual_near_top_mv
print residual_near_bottom_mv
print residual_common_up_mv
print residual_common_down_mv
if sampled eq 0
  print residual_common_low_mv
  print residual_common_high_mv
end
print residual_refresh_up_mv
print residual_refresh_down_mv
print residual_mv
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
