* behavioural fdota whose start-up detector node su follows the drop of the output common mode
* below vcm with the global parameter gain (V/V) and crosses half the supply at a drop of the
* global parameter trip (V); the outputs and inputs are held by the startup bench
.subckt fdota vdd vss inp inn outp outn vcm ibias
bsu su vss v = v(vdd)/2 + gain*(v(vcm) - (v(outp)+v(outn))/2 - trip)
vbias ibias vss 0
.ends fdota
