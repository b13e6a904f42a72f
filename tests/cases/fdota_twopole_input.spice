* behavioural fdota with a differential gain of a0/((1+s/p1)(1+s/p2)), ideal outputs and a
* capacitance cin from each input to vss, set by the global parameters gm1 (signed), c1, c2 and
* cin; gm1, c1 and c2 act on 1 kohm nodes
.subckt fdota vdd vss inp inn outp outn vcm ibias
cinp inp vss {cin}
cinn inn vss {cin}
g1 vss x1 inp inn {gm1}
r1 x1 vss 1k
c1 x1 vss {c1}
g2 vss x2 x1 vss 1m
r2 x2 vss 1k
c2 x2 vss {c2}
ep outp vcm x2 vss 0.5
en outn vcm x2 vss -0.5
vbias ibias vss 0
.ends fdota
