Design review cases
===================

These cases came from a second reading of the plan. Each was checked with the shortest simulation
that shows it, on the SKY130 ``fdota`` schematic. The cases that held for the plan are entered here.

Start-up latch with the outputs at 0 V
--------------------------------------

In the TIA connection the inputs follow the outputs through the feedback resistors. If the cell
comes up with its outputs at 0 V and its first-stage outputs high, the input pair is off, the CM
loop sees a low output but can only turn the first-stage loads down, the second stage stays off and
the sinks hold the outputs at 0 V. A bench that holds the inputs at ``vcm`` never sees this state.

Shown by ``benches/dc.sp`` at tt, 27 C and 1.8 V on a copy of the schematic without the start-up
pull-downs: the copy started in that state stayed 836 mV below ``vcm``.

Fix: a start-up path (``M12`` to ``M16``, ``M13A``, ``M13B``) pulls both first-stage outputs down
while the sense half of the CM error amplifier carries less than half the current of the ``vcm``
half. The ``dc`` bench now biases the inputs only through resistors from the outputs and starts one
copy from each rail and one from the stuck state. Its rows ``cm_error`` and ``cm_error_mismatch``
hold the case in the sign-off configuration.

Single-ended preamplifier current moves the input common mode
-------------------------------------------------------------

A preamplifier with one output mirror feeds one TIA input only. Both inputs then settle at
``vcm - I*RF/2``. With 500 nA drawn from ``inp`` through 1 MOhm feedback resistors,
``tests/cases/single_ended_input.sp`` puts the input common mode at 0.52 V instead of 0.81 V at
1.62 V and leaves the input tail node at 0.8 mV at ss and -40 C, and at 7.8 mV at tt and 27 C. The
tail has collapsed, so the first stage runs on its residual current. The opposite sign lifts the
inputs to 1.07 V. The same holds with more force on SG13G2 at 1.08 V.

Rule for the readout, which is not built yet: the preamplifier drives ``inp`` and ``inn`` with equal
and opposite currents, each 50 times the input current, so the transimpedance stays 100 times RF and
the input common mode stays at ``vcm``. The case is carried in the reasons of the TIA rows in
``signoff/pending``.

Model loading and the sign-off budget
-------------------------------------

The plan's figure of about 8 s for each load of the SKY130 models holds for a ``.lib`` of the kit's
``libs.tech/ngspice`` library. ``signoff`` writes the corner's section of
``libs.tech/combined/sky130.lib.spice`` out as plain ``.include`` lines, and a deck with those lines
and nothing else ran in 0.28 s here; the ``ac`` bench on the schematic ran whole in 0.36 s. A
``.lib`` line of the same combined library takes about 2.5 s, because ngspice reads the whole file
for it, so ``sculpin.spice`` writes the section out in the same way. The case does not hold for the
sign-off path. The measured budget is in ``docs/budget.md``.
