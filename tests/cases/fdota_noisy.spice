* behavioural fdota whose only noise sources are resistors of rp and rn ohms in series with inp
* and inn and one of ro ohms between the gain node and the unloaded input of the outp source. The
* gain is gm1 times 1 kohm with a pole set by c1, and the outputs sit at vcm
.subckt fdota vdd vss inp inn outp outn vcm ibias
rsp inp inpi {rp}
rsn inn inni {rn}
g1 vss x1 inpi inni {gm1}
r1 x1 vss 1k noisy=0
c1 x1 vss {c1}
ro x1 xp {ro}
ep outp vcm xp vss 0.5
en outn vcm x1 vss -0.5
rsa outp cms 100k noisy=0
rsb outn cms 100k noisy=0
vbias ibias vss 0
* inner nets that the benches point their operating point at, each tied to vss on its own
rnetd1 d1 vss 1g noisy=0
rnetd2 d2 vss 1g noisy=0
rnetza za vss 1g noisy=0
rnetzb zb vss 1g noisy=0
rnettail tail vss 1g noisy=0
rnetctail ctail vss 1g noisy=0
rnetcmc cmc vss 1g noisy=0
rnetcmr cmr vss 1g noisy=0
rnetsu su vss 1g noisy=0
.ends fdota
