.param vdd=1.8
.param vcm=1.0
.param dvcm=15m
.param dtcm=10m
.param tp_start=0
.param tn_start=0
.param trim_shift=0
.csparam vcm={vcm} dvcm={dvcm} dtcm={dtcm}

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
