Comparator trim reset: TP and TN brought back to VTRIM from beyond both ends of the trim range
.param vdd=1.8
.param vcm=1.0
* Each node starts this far past VTRIM, outside the coarse clamp, which is the farthest state
* that a calibration or a drive to an end can leave.
.param start=0.3

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vclockdrive CLOCKDRIVE 0 {vdd}
vcm CM 0 {vcm}
vtrim TRIMSET 0 {vcm}
rtrim TRIMSET TRIM 500
vinp INP CM dc 0
vinn INN CM dc 0

* CONTROLS
* CLK is parked low as in the reset cycles of bench cal, and RST is high throughout.
vclockin CLOCKIN 0 dc {vdd}
xdriven CLK CLOCKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrivep CLK CLOCKIN CLOCKDRIVE CLOCKDRIVE sky130_fd_pr__pfet_01v8 w=2 l=0.15
vrst RST 0 dc {vdd}
vcal CAL 0 dc 0
vfast FAST 0 dc 0

* DEVICE UNDER TEST
xdut VDD VSS CLK INP INN OUTP OUTN CAL FAST RST TRIM comparator
cloadp OUTP 0 5f
cloadn OUTN 0 5f
.ic v(xdut.TP)={vcm+start} v(xdut.TN)={vcm-start} v(TRIM)={vcm}

.option trtol=1 reltol=3e-4

.control
tran 1n 1.6u uic
let difference = v(xdut.TP) - v(xdut.TN)
let initial_mv = 1e3 * difference[0]

* DIFFERENCE LEFT AFTER EACH 100 NS
* The bisection of bench cal resolves 24 uV at the input, about 0.3 mV of TP - TN at a trim
* gain near 0.08.
let index = 1
while index le 16
  let at = index * 100n
  meas tran left_$&index find v(xdut.TP) at=$&at
  meas tran right_$&index find v(xdut.TN) at=$&at
  let left_mv_$&index = 1e3 * (left_$&index - right_$&index)
  print left_mv_$&index
  let index = index + 1
end

* TIME CONSTANT
* From the fall of TP - TN through 30 mV and through 30 mV / e. The decay is exponential there,
* and at the fast corners nothing is left of it 200 ns into the run.
meas tran tau_from when difference=30m fall=1
meas tran tau_to when difference=11.0364m fall=1
let tau_ns = 1e9 * (tau_to - tau_from)
meas tran within when difference=0.3m fall=1
let within_ns = 1e9 * within
print initial_mv
print tau_ns
print within_ns
.endc
.end
