Comparator trim hold: droop of TP and TN over 100 us with the pumps idle
.param vdd=1.8
* VCM and VTRIM at the top of the common-mode range, where the top end of the trim stands
* closest to VDD and the storage switches' PMOS are least far beyond off.
.param vcm=1.05
* Input during the drive. OUTP stays low, so every coarse step raises TP and lowers TN.
.param drive_input=-0.2
.param control_level={vdd}
.param clock_idle={vdd}
.param clock_start=2n
.param tp_start={vcm}
.param tn_start={vcm}

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vclockdrive CLOCKDRIVE 0 {vdd}
vcm CM 0 {vcm}
vtrim TRIMSET 0 {vcm}
rtrim TRIMSET TRIM 500
vinp INP CM dc {drive_input}
vinn INN CM dc 0

* CLOCK DRIVER
* The holds move the first edge past their end, so CLOCKIN stays at clock_idle.
vclockin CLOCKIN 0 pulse({clock_idle} 0 {clock_start} 50p 50p 4.95n 10n)
xdriven CLK CLOCKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrivep CLK CLOCKIN CLOCKDRIVE CLOCKDRIVE sky130_fd_pr__pfet_01v8 w=2 l=0.15

* CALIBRATION CONTROLS
* RST for 50 ns, then CAL and FAST over exactly 64 reset phases. Both CAL edges fall in an
* evaluation phase, so no pump pulse is cut short. The holds set control_level to 0.
vrst RST 0 pwl(0 {control_level} 50n {control_level} 50.1n 0)
vcal CAL 0 pwl(0 0 54n 0 54.1n {control_level} 694n {control_level} 694.1n 0)
vfast FAST 0 pwl(0 0 54n 0 54.1n {control_level} 694n {control_level} 694.1n 0)

* DEVICE UNDER TEST
xdut VDD VSS CLK INP INN OUTP OUTN CAL FAST RST TRIM comparator
cloadp OUTP 0 5f
cloadn OUTN 0 5f

* TRIM NODES AT THE START OF A HOLD
* Without uic these values are held only while the operating point is found, and the nodes
* are free for the whole transient. Both holds start from the values read at the end of the
* drive, so the reversible step that parking CLK high couples onto TP (about 0.4 mV) is not
* counted as droop.
.ic v(xdut.TP)={tp_start} v(xdut.TN)={tn_start}

.control
let drive_time = 700n
let hold_time = 100u
let hold_step = 1u

* RESULT STORE
* Every transient makes a new current plot. Values that must outlive one are made here, in
* the const plot, and written by indexed assignment, which keeps them there.
let tp_start_v = 0
let tn_start_v = 0
let supply = 0
compose conductance values 1e-15 1e-15 1e-17 1e-17
let tp_change = vector(4)
let tn_change = vector(4)
let cm_change = vector(4)

* DRIVE TO THE TOP END
tran 100p $&drive_time 0 1n
let last = length(time) - 1
let tp_start_v[0] = v(xdut.TP)[last]
let tn_start_v[0] = v(xdut.TN)[last]
let supply[0] = v(VDD)[0]

* HOLDS
* Holds 0 and 1 park CLK low and then high at gmin 1e-15 S, and holds 2 and 3 repeat them at
* 1e-17 S. The default 1e-12 S would add 1 pA per volt at every junction. The option is set
* after reset, because reset reloads the deck, and it takes effect at the next analysis.
alterparam tp_start = $&tp_start_v
alterparam tn_start = $&tn_start_v
alterparam control_level = 0
alterparam clock_start = 1
foreach hold 0 1 2 3
  let clock_high = $hold % 2
  let idle_level = supply * (1 - clock_high)
  let conductance_now = conductance[$hold]
  alterparam clock_idle = $&idle_level
  reset
  option gmin=$&conductance_now
  echo hold $hold with CLK high $&clock_high and gmin $&conductance_now S
  tran $&hold_step $&hold_time
  let last = length(time) - 1
  let tp_change[$hold] = 1e3 * (v(xdut.TP)[last] - v(xdut.TP)[0])
  let tn_change[$hold] = 1e3 * (v(xdut.TN)[last] - v(xdut.TN)[0])
  let cm_change[$hold] = (tp_change[$hold] + tn_change[$hold]) / 2
end

* RESULTS
let swing = max(abs(tp_change), abs(tn_change))
let droop_mv = max(swing[0], swing[1])
let droop_gmin17_mv = max(swing[2], swing[3])
let cm_drift_mv = cm_change[0]
if abs(cm_change[1]) gt abs(cm_change[0])
  let cm_drift_mv = cm_change[1]
end
let tp_clk_low_mv = tp_change[0]
let tn_clk_low_mv = tn_change[0]
let tp_clk_high_mv = tp_change[1]
let tn_clk_high_mv = tn_change[1]
print tp_start_v
print tn_start_v
print tp_clk_low_mv
print tn_clk_low_mv
print tp_clk_high_mv
print tn_clk_high_mv
print droop_mv
print droop_gmin17_mv
print cm_drift_mv
.endc
.end
