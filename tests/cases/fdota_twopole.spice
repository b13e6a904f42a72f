* behavioural fdota with a differential gain of a0/((1+s/p1)(1+s/p2)) and ideal outputs
* set by the global parameters gm1 (signed), c1 and c2 on 1 kohm nodes; cms averages the outputs
* as the sense network of the real cell does
.subckt fdota vdd vss inp inn outp outn vcm ibias
g1 vss x1 inp inn {gm1}
r1 x1 vss 1k
c1 x1 vss {c1}
g2 vss x2 x1 vss 1m
r2 x2 vss 1k
c2 x2 vss {c2}
ep outp vcm x2 vss 0.5
en outn vcm x2 vss -0.5
rsa outp cms 100k
rsb outn cms 100k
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
