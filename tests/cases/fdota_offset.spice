* behavioural fdota whose outputs sit at vcm plus its parameter offset, apart by its parameter vod,
* and which draws its parameter idd from vdd besides the ibias reference; d1 and d2 take the dc
* bench's initial conditions
.subckt fdota vdd vss inp inn outp outn vcm ibias offset=0 idd=0 vod=0
vop outp vcm {offset+vod/2}
von outn vcm {offset-vod/2}
isup vdd vss {idd}
vbias ibias vss 0
rd1 d1 vss 1k
rd2 d2 vss 1k
.ends fdota
