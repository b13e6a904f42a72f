fdota common-mode loop phase margin, measured through the ports
* an AC source on vcm gives the closed-loop transfer h to the output common mode; the sense
* network averages the outputs at unity gain and vcm enters the error amplifier opposite the
* sense node, so the loop gain is t = h/(1-h). The error amplifier's tail is not ideal, so vcm and
* the sense node differ in weight by a few percent and t levels off far below the true DC loop
* gain; near the crossover the error is a fraction of a degree, so only the margin is printed.
.param vdd=1.8
* load on each output (the 2 pF of the specification), which the proof sets to the load of its targets
.param cload=2p
.param celsius=27
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 dc {vdd/2} ac 1
xdut vdd vss inp inn outp outn vcm ibias fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
lfbp outn inp 1e9
lfbn outp inn 1e9
cinp inp 0 1
cinn inn 0 1
* the start-up of the cell is shown by the dc bench; here the operating point search is
* pointed at the balanced solution. Newton converges only from within about 0.1 V of it, and a
* node under a PMOS gate sits a source-gate voltage below the supply that grows by 1.8 mV/K as the
* cell cools, so every inner node follows the supply and the temperature (celsius) and lies within
* 60 mV of its value at the 45 combinations. The tails are set 20 mV low, since the search
* tolerates less error above them than below.
* The kit's xhigh_po model turns negative far beyond the rails and holds false states there: the
* search stopped with the sense node at -411 V (wire resistance, earlier design) and, on the sizing
* code's design, at 1e6 to 1e14 V on the sense or nulling node in up to 5 of 90 ac and cmfb runs
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xdut.cms)={vdd/2}
+ v(xdut.d1)={vdd-1.03+0.0018*(celsius-27)} v(xdut.d2)={vdd-1.03+0.0018*(celsius-27)}
+ v(xdut.za)={vdd-1.03+0.0018*(celsius-27)} v(xdut.zb)={vdd-1.03+0.0018*(celsius-27)}
+ v(xdut.tail)={0.42*vdd-0.51+0.00064*(celsius-27)} v(xdut.ctail)={0.42*vdd-0.53+0.0005*(celsius-27)}
+ v(xdut.cmc)={vdd-1.15+0.00135*(celsius-27)} v(xdut.cmr)={vdd-1.15+0.00135*(celsius-27)} v(xdut.su)=0.02
* dynamic gmin stepping threw nodes of the sizing code's design beyond 1e80 V, where the
* xhigh_po model overflows, so a failed Newton search goes on by source stepping, as a supply comes up
.option gminsteps=0
* the tail sets the current of the input pair at a gm/ID near 20 1/V, and the default reltol of 1e-3
* leaves it up to 0.4 mV off, which moved the figures of ac and cmfb with the path of the search
.option reltol=1e-4
* KLU solves the extraction with wire resistance about four times faster than the default solver
.option klu

.control
* .temp reaches the deck only as the option temp, so the nodeset is set from it and the circuit read again
alterparam celsius=$temp
reset
* a false operating point, with the sense node far from vcm or the start-up detector fired, is
* searched again by gmin stepping from the start
op
if abs(v(xdut.cms) - v(vcm)) > 0.2 or v(xdut.su) > v(vdd)/4
  option gminsteps=1 noopiter
end
ac dec 40 1 10g
let h = (v(outp)+v(outn))/2/v(vcm)
let loop = h/(1-h)
let phase = 180/pi*cph(loop)
let loopdb = db(loop)
meas ac crossing when loopdb=0 fall=1
meas ac phase_u find phase at=crossing
* the lag at the crossing is counted in [0, 360) deg, so a loop that inverts at DC gets a negative
* margin however the phase was unwrapped on the way
let lag = -phase_u - 360*floor(-phase_u/360)
let pm_deg = 180 - lag
print pm_deg
.endc
.end
