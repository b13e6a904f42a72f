* behavioural fdota whose outputs sit at vcm plus the global parameter offset and which draws
* the global parameter idd from vdd besides the ibias reference; d1 and d2 take the dc bench's
* initial conditions
.subckt fdota vdd vss inp inn outp outn vcm ibias
vop outp vcm {offset}
von outn vcm {offset}
isup vdd vss {idd}
vbias ibias vss 0
rd1 d1 vss 1k
rd2 d2 vss 1k
.ends fdota
