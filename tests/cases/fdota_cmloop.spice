* behavioural fdota whose output common mode is driven by l(s) = a0/((1+s/p1)(1+s/p2)) times
* vcm minus the sense node, set by the global parameters gm1 (signed), c1 and c2 on 1 kohm
* nodes; the outputs also carry a differential part of vcm that the sense average cancels.
* g1w weighs vcm by 1 + eps against the sense node, as the finite tail of a real error amplifier does
.subckt fdota vdd vss inp inn outp outn vcm ibias
rsa outp cms 100k
rsb outn cms 100k
g1 vss x1 vcm cms {gm1}
g1w vss x1 vcm vss {gm1*eps}
r1 x1 vss 1k
c1 x1 vss {c1}
g2 vss x2 x1 vss 1m
r2 x2 vss 1k
c2 x2 vss {c2}
eap ap vss x2 vss 1
ean an vss x2 vss 1
ep outp ap vcm vss 0.25
en outn an vcm vss -0.25
vbias ibias vss 0
* inner nets that the benches point their operating point at, each tied to vss on its own
rnetd1 d1 vss 1g
rnetd2 d2 vss 1g
rnetza za vss 1g
rnetzb zb vss 1g
rnettail tail vss 1g
rnetctail ctail vss 1g
rnetcmc cmc vss 1g
rnetcmr cmr vss 1g
rnetsu su vss 1g
.ends fdota
