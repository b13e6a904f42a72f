fdota common-mode loop gain at a probe in the break at the gate of m8
* the surroundings are those of benches/cmfb.sp with vcm held at dc; the cell copy carries the
* probe, whose source drives the gate of m8 through 1 F while 1e9 H closes the loop at dc
.param vdd=1.8
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
cloadp outp 0 2p
cloadn outn 0 2p
lfbp outn inp 1e9
lfbn outp inn 1e9
cinp inp 0 1
cinn inn 0 1
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
ac dec 40 1 10g
let loop = -v(xdut.cms)/v(xdut.cms_probe)
wrdata loop.txt loop
let loopdb = db(loop)
meas ac probe_dc_db find loopdb at=1
print probe_dc_db
.endc
.end
