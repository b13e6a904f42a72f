fdota start-up detector trip point
* the outputs are held together by sources and their common mode is swept down from vcm, with the
* inputs at vcm. The detector compares a quarter of the vcm-side current of the CM error amplifier
* with half its sense-side current, and su rises once the sense side has fallen below half of the
* vcm side. trip_mv is the drop of the output common mode below vcm at which su crosses half the
* supply. A detector that never fires within 0.5 V voids the measure and the run.
.param vdd=1.8
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
vinp inp vcm 0
vinn inn vcm 0
vdrop vcm outp 0
vpair outp outn 0

.control
dc vdrop 0 0.5 1m
let half = v(vdd)/2
meas dc trip when v(xdut.su)=half rise=1
let trip_mv = 1000*trip
print trip_mv
.endc
.end
