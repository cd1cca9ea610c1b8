Comparator core: trip point by bisection, decision time and energy
.param vdd=1.8
* Input common mode and VTRIM at the middle of the stated calibration range (0.9 to 1.1 V)
.param vcm=1.0

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vclockdrive CLOCKDRIVE 0 {vdd}
vcm CM 0 {vcm}
vtrim TRIM 0 {vcm}
vdiff SETP CM dc 0.2
vinn SETN CM dc 0

* INPUT FILTER
* alter steps a source between two time points without a breakpoint, which upsets the
* integrator. The 50 ps filters turn each step into a smooth settling, complete in 1 ns.
rinp SETP INP 50
rinn SETN INN 50
cinp INP CM 1p
cinn INN CM 1p

* CLOCK DRIVER
vclockin CLOCKIN 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)
xdriven CLK CLOCKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrivep CLK CLOCKIN CLOCKDRIVE CLOCKDRIVE sky130_fd_pr__pfet_01v8 w=2 l=0.15

* DEVICE UNDER TEST
xdut VDD VSS CLK INP INN OUTP OUTN TRIM TRIM comparator
cloadp OUTP 0 5f
cloadn OUTN 0 5f

.control
let period = 10n
let first_edge = 2n
let read_delay = 9n
let bracket = 0.2
let steps = 16
let cycle = 0

* FIRST CYCLE
* The DC solution leaves the SR latch metastable, so the first cycle only sets it, at +200 mV.
* Every stop is "time ge" after a delete, because "time =" is missed when no time point lands
* exactly on it, and a stop left standing fires again on every later point.
let read_time = first_edge + read_delay
stop when time ge $&read_time
tran 50p 1u

* TRIP POINTS AFTER EACH DECISION
* The SR latch loads the latch nodes according to the decision it holds, so the trip point
* depends on the decision before it. Every test cycle follows a cycle at the bracket edge that
* sets that decision, and the trip point is bisected once after a low and once after a high.
let pass = 0
while pass < 2
  let preset = (2 * pass - 1) * bracket
  let test = 0
  while test < steps + 2
    if test eq 0
      let level = bracket
    else
      if test eq 1
        let level = -bracket
      else
        let level = (low + high) / 2
      end
    end

    alter vdiff dc = $&preset
    let cycle = cycle + 1
    let read_time = first_edge + cycle * period + read_delay
    delete all
    stop when time ge $&read_time
    resume
    alter vdiff dc = $&level
    let cycle = cycle + 1
    let read_time = first_edge + cycle * period + read_delay
    delete all
    stop when time ge $&read_time
    resume
    let decision = v(OUTP)[length(time) - 1] gt v(OUTN)[length(time) - 1]

    if test eq 0
      let decide_high = decision
    else
      if test eq 1
        let low = -bracket
        let high = bracket
        if decision eq decide_high
          break
        end
      else
        if decision eq decide_high
          let high = level
        else
          let low = level
        end
      end
    end
    let test = test + 1
  end

  * Both edges decide alike: the trip point lies beyond the edge that decides like the other.
  let bracketed = test eq steps + 2
  if bracketed
    let trip = (low + high) / 2
  else
    if decide_high
      let trip = -bracket
    else
      let trip = bracket
    end
  end
  if pass eq 0
    let trip_after_low = trip
    let bracketed_after_low = bracketed
  else
    let trip_after_high = trip
    let bracketed_after_high = bracketed
  end
  let pass = pass + 1
end

* TOGGLING SEQUENCE
* Each level is 1 mV past the trip point for the decision held, so the output toggles every
* cycle. A trip point beyond the bracket cannot be passed by 1 mV, so that side takes the full
* input swing instead and the sequence still toggles.
let swing = v(CM)[0]
let rise_level = trip_after_low + 1m
if bracketed_after_low eq 0
  let rise_level = swing
end
let fall_level = trip_after_high - 1m
if bracketed_after_high eq 0
  let fall_level = -swing
end

alter vdiff dc = $&fall_level
let cycle = cycle + 1
let read_time = first_edge + cycle * period + read_delay
delete all
stop when time ge $&read_time
resume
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
  let index = index + 1
end
let end_time = first_edge + (cycle + 1) * period - 0.5n
delete all
stop when time ge $&end_time
resume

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

* RESULTS
let native_mv = -1e3 * (trip_after_low + trip_after_high) / 2
let hysteresis_mv = 1e3 * (trip_after_low - trip_after_high)
print native_mv
print hysteresis_mv
print tdec_ns
print energy_fj
.endc
.end
