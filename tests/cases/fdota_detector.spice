* behavioural fdota whose start-up detector node su follows the drop of the sense node cms below
* vcm with the global parameter gain (V/V) and crosses a quarter of the supply at a drop of the global
* parameter trip (V); cms averages the outputs, which the startup bench holds, and sits lower by
* the global parameter shift (V), as a drop in the output wiring would put it
.subckt fdota vdd vss inp inn outp outn vcm ibias
rsa outp cmsa 100k
rsb outn cmsa 100k
vshift cmsa cms {shift}
bsu su vss v = v(vdd)/4 + gain*(v(vcm) - v(cms) - trip)
vbias ibias vss 0
.ends fdota
