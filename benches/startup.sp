fdota start-up detector trip point
* the inputs are held at vss, as in the stuck state that the detector serves, so the first and
* second stages are off. Both outputs are held at one voltage, ramped down from vcm. The detector
* compares a copy of the vcm-side current of the CM error amplifier with a larger copy of its
* sense-side current, and su rises once the sense side has fallen below the ratio of the two copies
* (the sizes of M12, M15, M16 and M14 set it). trip_mv is the
* drop of the sense node cms below vcm at which su crosses a quarter of the supply, below the
* threshold of the pull-downs. A detector that never fires within 0.5 V fails the measure and
* voids the run.
.param vdd=1.8
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
vinp inp 0 0
vinn inn 0 0
vdrop vcm outp pwl(0 0 200u 0.5)
vpair outp outn 0
vhalf half 0 {vdd/2}

* with the inputs at vcm the CM loop drove the second stage to about 5 mA against the held
* outputs, and its drop in the supply and output wiring of the extraction with resistance moved
* the figure by up to 23 mV; the pull-downs, once on, turn the second stage on as well, hence the
* quarter-supply threshold. A dc sweep fell back to gmin stepping at most points and took about 17
* times the CPU time of the slow ramp

* KLU factors the extraction with wire resistance about 2.5 times faster than the default solver.
* With it the first Newton search failed in a few runs, and dynamic gmin stepping then threw the
* nulling node far beyond the rails, where the xhigh_po model overflows, so a failed search goes
* on by source stepping as in the ac bench
.option klu gminsteps=0

* the ramp stops once su has passed half the supply, well after the trip, because the rest of it
* reads nothing and took five sixths of its Newton iterations
.control
stop when v(xdut.su) > v(half)
tran 400n 200u
let quarter = v(vdd)/4
let sensed = v(vcm)-v(xdut.cms)
meas tran tripped find sensed when v(xdut.su)=quarter rise=1
let trip_mv = 1000*tripped
print trip_mv
.endc
.end
