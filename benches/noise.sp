fdota input-referred differential noise density
* the cross-coupled inductors close the loop at DC only, and the 1 F capacitors carry the drive.
* vdiff reaches the inputs through controlled sources of gain 0.5 and -0.5, so its voltage is the
* differential input voltage and the input-referred density is given per volt of that voltage
.param vdd=1.8
* load on each output (the 2 pF of the specification), which the proof sets to the load of its targets
.param cload=2p
.param celsius=27
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
lfbp outn inp 1e9
lfbn outp inn 1e9
cinp inp sp 1
cinn inn sn 1
vdiff diff 0 0 ac 1
esp sp 0 diff 0 0.5
esn sn 0 diff 0 -0.5
* operating point pointed at the balanced solution, as in the ac bench, which says why
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xdut.cms)={vdd/2}
+ v(xdut.d1)={vdd-1.03+0.0018*(celsius-27)} v(xdut.d2)={vdd-1.03+0.0018*(celsius-27)}
+ v(xdut.za)={vdd-1.03+0.0018*(celsius-27)} v(xdut.zb)={vdd-1.03+0.0018*(celsius-27)}
+ v(xdut.tail)={0.42*vdd-0.51+0.00064*(celsius-27)} v(xdut.ctail)={0.42*vdd-0.53+0.0005*(celsius-27)}
+ v(xdut.cmc)={vdd-1.15+0.00135*(celsius-27)} v(xdut.cmr)={vdd-1.15+0.00135*(celsius-27)} v(xdut.su)=0.02
* dynamic gmin stepping threw nodes of the sizing code's design beyond 1e80 V, where the
* xhigh_po model overflows, so a failed Newton search goes on by source stepping, as a supply comes up
.option gminsteps=0
.option reltol=1e-4

.control
alterparam celsius=$temp
reset
* a false operating point, with the sense node far from vcm or the start-up detector fired, is
* searched again by gmin stepping from the start
op
if abs(v(xdut.cms) - v(vcm)) > 0.2 or v(xdut.su) > v(vdd)/4
  option gminsteps=1 noopiter
end
* one point a decade from 100 kHz, so the two figures are the first two points
noise v(outp,outn) vdiff dec 1 100k 1meg
setplot noise1
let vn_nv = 1e9*inoise_spectrum[0]
let vn_1m_nv = 1e9*inoise_spectrum[1]
print vn_nv vn_1m_nv
.endc
.end
