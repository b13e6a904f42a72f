fdota differential loop gain and output step in the TIA connection
* each output drives the opposite input through 1 Mohm, with 2 pF on each output and no
* feedback capacitor. The inputs see only the preamplifier, an ideal current source that is
* zero except for the step.
.param vdd=1.8
.param rfb=1meg
.param istep=0.25u
.param tstep=0.5u
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
cloadp outp 0 2p
cloadn outn 0 2p

* voltage injection in both feedback paths
* the source sits between an output, which with its 2 pF is a low impedance, and a 1 Mohm branch,
* so the loading error of series injection (the ratio of the two impedances) stays small
vinjp fbp outp dc 0 ac 0.5
vinjn fbn outn dc 0 ac 0.5 180
rfbp fbn inp {rfb}
rfbn fbp inn {rfb}

* preamplifier
* a differential step of 2*istep gives 2*istep*rfb at the outputs
iinp 0 inp dc 0 pwl(0 0 {tstep} 0 {tstep+1n} {istep})
iinn 0 inn dc 0 pwl(0 0 {tstep} 0 {tstep+1n} {-istep})

* the start-up of the cell is shown by the dc bench; here the operating point search is
* pointed at the balanced solution so that it does not stop on a false one
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
ac dec 40 1 10g
* the loop runs from the resistor side back to the amplifier side, so negative feedback gives
* t positive and real at low frequency
let loop = -v(outp,outn)/v(fbp,fbn)
let phase = 180/pi*cph(loop)
let loopdb = db(loop)
meas ac crossing when loopdb=0 fall=1
meas ac phase_u find phase at=crossing
* the lag at the crossing is counted in [0, 360) deg, so a loop that inverts at DC gets a negative
* margin however the phase was unwrapped on the way
let lag = -phase_u - 360*floor(-phase_u/360)
let crossing_mhz = crossing/1e6
let pm_deg = 180 - lag
print crossing_mhz pm_deg

* a loop without margin would run away in the step, so the step is run only on a stable one
if pm_deg > 0
  tran 0.5n 4u 0 0.5n
  let vod = v(outp,outn)
  meas tran vstart avg vod from=0.3u to=0.5u
  meas tran vpeak max vod from=0.5u to=4u
  meas tran vfinal avg vod from=3.8u to=4u
  let overshoot_pct = 100*(vpeak-vfinal)/(vfinal-vstart)
  print overshoot_pct
end
.endc
.end
