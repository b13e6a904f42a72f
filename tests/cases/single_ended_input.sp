fdota in the TIA connection fed from one input, as a single-ended preamplifier would feed it
.param vdd=1.8
.param iin=500n
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
rfp outn inp 1meg
rfn outp inn 1meg
cfp outn inp 0.1p
cfn outp inn 0.1p
cloadp outp 0 2p
cloadn outn 0 2p
iin inp 0 {iin}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.control
op
let vod = v(outp)-v(outn)
let vicm = (v(inp)+v(inn))/2
let tail = v(xdut.tail)
print vod vicm tail
alterparam iin=-500n
reset
op
let vod = v(outp)-v(outn)
let vicm = (v(inp)+v(inn))/2
let tail = v(xdut.tail)
print vod vicm tail
.endc
.end
