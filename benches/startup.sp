fdota start-up detector trip point
* the outputs are held together by sources and their common mode is ramped down from vcm, with the
* inputs at vcm. The detector compares a quarter of the vcm-side current of the CM error amplifier
* with half its sense-side current, and su rises once the sense side has fallen below half of the
* vcm side. trip_mv is the drop of the sense node cms below vcm at which su crosses half the supply.
* It is read at cms rather than at the ports, because the held outputs draw milliamperes from the
* second stage, whose drop in the output wiring of an extraction with resistance moved the port
* figure by 20 mV. A detector that never fires within 0.5 V fails the measure and voids the run.
.param vdd=1.8
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
vinp inp vcm 0
vinn inn vcm 0
vdrop vcm outp pwl(0 0 200u 0.5)
vpair outp outn 0

* a dc sweep of the held outputs fell back to gmin stepping at most points, because the first
* stage has no load there, and took about 20 times longer. The slow ramp reads about 0.2 mV above
* the dc sweep, the lag of the detector
.control
tran 400n 200u
let half = v(vdd)/2
let sensed = v(vcm)-v(xdut.cms)
meas tran tripped find sensed when v(xdut.su)=half rise=1
let trip_mv = 1000*tripped
print trip_mv
.endc
.end
