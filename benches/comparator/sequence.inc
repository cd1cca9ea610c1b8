* Stage sequence of benches cal and cases. The deck that includes it inside its .control section
* has composed one vector per stage, with the columns below, and set every_stage (all stages in
* its table) and stages (the stages to run). Each stage leaves trip_STAGE, level_STAGE and
* settle_STAGE, and with the timing column tdec_STAGE and energy_STAGE.
*
*   0 reset    cycles with RST high
*   1 cal      cycles with CAL high, the input held at the input column
*   2 fast     of those, the first with FAST high
*   3 input    held input (V)
*   4 common   VCM and VTRIM (V)
*   5 end      input held 2 mV inside the trip point of the top (1) or bottom (-1) end instead
*   6 keep     TP, TN and TRIM saved for the restart column
*   7 restart  a new transient from the kept TP and TN, both moved up (1) or down (-1) by dTCM
*   8 before   every test follows one cycle at +bracket (1) or -bracket (-1), windowed around
*              the trip point of power_up
*   9 mid      a new transient with TP = TN = VTRIM and RST high, which RST releases at the
*              first pump cycle or test
*  10 timing   decision time and energy around the stage's trip point after its bisection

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
* A stage whose trip point can be guessed probes the guess +-reach first: the held input of a
* calibrated stage (reach 4 mV, a few fine steps), and for a single pump step the trip point it
* steps from (4 mV for a fine step, 16 mV for a coarse one). Only when those two decide alike
* are the edges of the +-200 mV bracket tested. Other stages test the two edges first. The
* search ends when the bracket is narrower than the resolution, 24 uV, or 15.6 uV inside a
* window of 8 mV.
let bracket = 0.2
let steps = 14
let resolution = 2 * bracket / 2^steps
let window = 4m
let inside = 2m

* COMMON-MODE MOVES
* VTRIM follows a move of the common mode through 500 Ohm into the block's 25 pF, about 12 ns.
* A trim far from mid-trim reads its trip point several mV off until VTRIM has caught up with
* VCM, so a stage that moves the common mode runs four cycles at its held input before its
* first test, which leaves about 4 % of the move for the window's probes and far less for the
* finer steps of the bisection.
let settling = 4

* STATE
* Vectors made during a transient belong to its plot and are gone after the next tran, so
* whatever a stage carries across a restart is made here.
let cycles = 1
foreach stage $every_stage
  let trip_$stage = 0
  let level_$stage = 0
  let settle_$stage = 65
  let tdec_$stage = 0
  let energy_$stage = 0
end
foreach stage $stages
  let row = $stage
  let cycles = cycles + row[0] + row[1] + settling + (steps + 6) * (1 + (row[8] ne 0)) + 22 * row[10]
end
let tran_stop = first_edge + cycles * period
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
foreach name row moving restart_input reset_cycles pump_cycles fast_cycles idle_cycles level common last_common end_trip toward_mid first_test test settle previous finished bracketed windowed
  let $name = 0
end
foreach name step priming tested want_rst want_cal want_fast control_time setting decision want_clock clock_low index decide_high decide_low low high trip max_step guess reach
  let $name = 0
end
foreach name swing rise_level fall_level sequence_start rising half edge_up edge_down end_time energy_from energy_to trim_drawn
  let $name = 0
end
let tolerance = 1
let restart_to = 0
let restart_tp = 0
let restart_tn = 0
let restart_trim = 0
let restart_rst = 0
let restart_input = 0
let last_common = vcm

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
  * A stage that drives the trim for more than 16 cycles runs a loose transient, from the trim
  * that the stage before left or from mid-trim, and its bisection a tight one.
  let moving = ((row[0] + row[1]) gt 16) and (row[7] eq 0)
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
    let restart_to = 2 - moving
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
  let idle_cycles = settling * (common ne last_common) * (row[7] eq 0) * (row[9] eq 0)
  let last_common = common
  alter vcm dc = $&common
  alter vtrim dc = $&common

  * GUESS
  let guess = level
  let reach = window
  if (pump_cycles eq 1) and (abs(level) ge bracket)
    let guess = trip
    if row[9] ne 0
      let guess = trip_mid_trim
    end
    let reach = window * (1 + 3 * fast_cycles)
  end
  let windowed = (abs(guess) + reach) lt bracket

  * CYCLES
  let first_test = reset_cycles + pump_cycles + idle_cycles + 1
  let test = 0
  let settle = 65
  let previous = 0
  let finished = 0
  let bracketed = 0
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
    * the before column's input and a bisection test. The probes before a bracket is found go
    * guess - reach, guess + reach, +bracket, -bracket when windowed, else +bracket, -bracket.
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
        if bracketed
          let tested = (low + high) / 2
        else
          let index = test + 2 * (windowed eq 0)
          let tested = guess - reach
          if index eq 1
            let tested = guess + reach
          end
          if index eq 2
            let tested = bracket
          end
          if index eq 3
            let tested = -bracket
          end
        end
      end
      alter vdiff dc = $&tested
    end
    let step = step + 1
    let cycle = cycle + 1

    * CONTROL PINS
    let want_rst = step le reset_cycles
    let want_cal = (step gt reset_cycles) and (step le reset_cycles + pump_cycles)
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
      if (step gt reset_cycles) and (step le reset_cycles + pump_cycles)
        let index = step - reset_cycles
        if (index gt 1) and (decision ne previous) and (settle eq 65)
          let settle = index
        end
        let previous = decision
      end

      * BISECTION
      * decide_high is the decision at the upper end of the bracket. A bracket is found between
      * two probes that decide apart; when every probe decides alike, the trip point lies beyond
      * the edge that decides like the other.
      if (step ge first_test) and (priming eq 0)
        if bracketed
          if decision eq decide_high
            let high = tested
          else
            let low = tested
          end
          if (high - low) le (1.01 * resolution)
            let finished = 1
          end
        else
          let index = test + 2 * (windowed eq 0)
          if windowed
            if index eq 0
              let decide_low = decision
            end
            if index eq 1
              let decide_high = decision
              if decision ne decide_low
                let low = guess - reach
                let high = guess + reach
                let bracketed = 1
              end
            end
            if (index eq 2) and (decision ne decide_high)
              let low = guess + reach
              let high = bracket
              let decide_high = decision
              let bracketed = 1
            end
            if (index eq 3) and (decision ne decide_high)
              let low = -bracket
              let high = guess - reach
              let bracketed = 1
            end
          else
            if index eq 2
              let decide_high = decision
            end
            if (index eq 3) and (decision ne decide_high)
              let low = -bracket
              let high = bracket
              let bracketed = 1
            end
          end
          if (index eq 3) and (bracketed eq 0)
            let finished = 1
          end
        end
        if test ge (steps + 6)
          let finished = 1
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

  * TOGGLING SEQUENCE
  * Each level is 1 mV past the stage's trip point, so the output toggles every cycle. A trip
  * point beyond the bracket cannot be passed by 1 mV, so that side takes the full input swing
  * instead and the sequence still toggles.
  if row[10] ne 0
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

    * DECISION TIME
    * The first two cycles after two settling cycles, one of each polarity. The later of the
    * two outputs completes the decision.
    let half = v(VDD)[0] / 2
    let edge_up = first_edge + (sequence_start + 2) * period - 1n
    let edge_down = edge_up + period
    meas tran up_p trig v(CLK) val=$&half rise=1 td=$&edge_up targ v(OUTP) val=$&half rise=1 td=$&edge_up
    meas tran up_n trig v(CLK) val=$&half rise=1 td=$&edge_up targ v(OUTN) val=$&half fall=1 td=$&edge_up
    meas tran down_p trig v(CLK) val=$&half rise=1 td=$&edge_down targ v(OUTP) val=$&half fall=1 td=$&edge_down
    meas tran down_n trig v(CLK) val=$&half rise=1 td=$&edge_down targ v(OUTN) val=$&half rise=1 td=$&edge_down
    let tdec_$stage = 1e9 * max(max(up_p, up_n), max(down_p, down_n))

    * ENERGY
    * Each source is charged at its own voltage. Charge pushed back into VTRIM earns no credit,
    * because a real reference cannot return it to VDD.
    let energy_from = first_edge + (sequence_start + 2) * period - 0.5n
    let energy_to = energy_from + 16 * period
    meas tran charge_vdd integ i(vdd) from=$&energy_from to=$&energy_to
    meas tran charge_clock integ i(vclockdrive) from=$&energy_from to=$&energy_to
    meas tran charge_trim integ i(vtrim) from=$&energy_from to=$&energy_to
    let trim_drawn = -charge_trim * (charge_trim lt 0)
    let energy_$stage = 1e15 * (-v(VDD)[0] * charge_vdd - v(CLOCKDRIVE)[0] * charge_clock + v(TRIM)[0] * trim_drawn) / 16
  end
end

if short_stops gt 0
  echo bench: $&short_stops transients ended before their stop time and no figure is printed
  quit
end
