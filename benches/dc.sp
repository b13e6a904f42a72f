fdota start-up from each rail, output common-mode error, supply current and output offset
* three copies of the cell in the TIA connection, each with its inputs biased only through the
* feedback resistors and capacitors from the opposite outputs. Copy "up" starts with every node at
* 0 V while vdd ramps. Copy "lo" starts with its supply up, its outputs and inputs at 0 V and its
* first-stage outputs at vdd, which holds the second stage off. Copy "hi" starts with its outputs
* and inputs at vdd and its first-stage outputs at 0 V. After settling, a 1 uA current step into
* both outputs of each copy checks that the loop holds the common mode against a load. The
* initial conditions hold their nodes through the first operating point only (no uic), so every
* copy starts from a state that the circuit can be in.
* Each copy prints its output common-mode error, its supply current and its differential output
* offset, always in the order up, lo, hi.
.param vdd=1.8
* load on each output (the 2 pF of the specification), which the proof sets to the load of its targets
.param cload=2p
.param rfb=1meg
.param tstep=1.8u

* the feedback capacitor of the tia cell; without it the TIA loop rings near 8 MHz with about
* 10 deg of margin and that ringing, not the settling, sets the time step
.param cfb=150f

vgnd vss 0 0
vsupup vddup 0 pwl(0 0 1u {vdd})
vsuplo vddlo 0 {vdd}
vsuphi vddhi 0 {vdd}

ibiasup vddup ibiasup 10u
vrefup vcmup 0 pwl(0 0 1u {vdd/2})
xup vddup vss inpup innup outpup outnup vcmup ibiasup fdota
rfbpup outnup inpup {rfb}
rfbnup outpup innup {rfb}
cfbpup outnup inpup {cfb}
cfbnup outpup innup {cfb}
cloadpup outpup 0 {cload}
cloadnup outnup 0 {cload}
isteppup 0 outpup pwl(0 0 {tstep} 0 {tstep+100n} 1u)
istepnup 0 outnup pwl(0 0 {tstep} 0 {tstep+100n} 1u)

ibiaslo vddlo ibiaslo 10u
vreflo vcmlo 0 {vdd/2}
xlo vddlo vss inplo innlo outplo outnlo vcmlo ibiaslo fdota
rfbplo outnlo inplo {rfb}
rfbnlo outplo innlo {rfb}
cfbplo outnlo inplo {cfb}
cfbnlo outplo innlo {cfb}
cloadplo outplo 0 {cload}
cloadnlo outnlo 0 {cload}
istepplo 0 outplo pwl(0 0 {tstep} 0 {tstep+100n} 1u)
istepnlo 0 outnlo pwl(0 0 {tstep} 0 {tstep+100n} 1u)

ibiashi vddhi ibiashi 10u
vrefhi vcmhi 0 {vdd/2}
xhi vddhi vss inphi innhi outphi outnhi vcmhi ibiashi fdota
rfbphi outnhi inphi {rfb}
rfbnhi outphi innhi {rfb}
cfbphi outnhi inphi {cfb}
cfbnhi outphi innhi {cfb}
cloadphi outphi 0 {cload}
cloadnhi outnhi 0 {cload}
istepphi 0 outphi pwl(0 0 {tstep} 0 {tstep+100n} 1u)
istepnhi 0 outnhi pwl(0 0 {tstep} 0 {tstep+100n} 1u)

.ic v(xlo.d1)={vdd} v(xlo.d2)={vdd}
.ic v(outphi)={vdd} v(outnhi)={vdd} v(inphi)={vdd} v(innhi)={vdd}

* with the default truncation tolerance a 10 ns step in the fast start of copy "hi" was accepted
* although it threw the nulling resistors' node far beyond the rails, where the kit's resistor
* model turns negative and holds a false state; a tighter tolerance rejects such steps.
* With the trapezoidal rule a step in the start of copy "up" still threw that node past the same
* voltage at one combination of the extracted cell (sf, 27 C, 1.62 V); the second-order Gear
* method settled there, with the same figures elsewhere, at about a tenth more CPU time.
* KLU solves the three copies of an extracted netlist with wire resistance about three times
* faster than the default sparse solver, with the same figures
.option trtol=1 klu method=gear

.control
tran 10n 2.6u 0 200n
let errup = (v(outpup)+v(outnup))/2-v(vcmup)
let errlo = (v(outplo)+v(outnlo))/2-v(vcmlo)
let errhi = (v(outphi)+v(outnhi))/2-v(vcmhi)
meas tran ocmup avg errup from=2.2u to=2.6u
meas tran ocmlo avg errlo from=2.2u to=2.6u
meas tran ocmhi avg errhi from=2.2u to=2.6u
meas tran iup avg i(vsupup) from=2.2u to=2.6u
meas tran ilo avg i(vsuplo) from=2.2u to=2.6u
meas tran ihi avg i(vsuphi) from=2.2u to=2.6u
let vodup = v(outpup)-v(outnup)
let vodlo = v(outplo)-v(outnlo)
let vodhi = v(outphi)-v(outnhi)
meas tran odup avg vodup from=2.2u to=2.6u
meas tran odlo avg vodlo from=2.2u to=2.6u
meas tran odhi avg vodhi from=2.2u to=2.6u
let vocm_err_mv = 1000*abs(ocmup)
print vocm_err_mv
let vocm_err_mv = 1000*abs(ocmlo)
print vocm_err_mv
let vocm_err_mv = 1000*abs(ocmhi)
print vocm_err_mv
let idd_ua = 1e6*abs(iup)
print idd_ua
let idd_ua = 1e6*abs(ilo)
print idd_ua
let idd_ua = 1e6*abs(ihi)
print idd_ua
let vod_mv = 1000*abs(odup)
print vod_mv
let vod_mv = 1000*abs(odlo)
print vod_mv
let vod_mv = 1000*abs(odhi)
print vod_mv
.endc
.end
