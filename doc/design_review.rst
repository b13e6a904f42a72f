Design review table
===================

Each row is a failing case found in a review of ``fdota`` and its plan, with the fix or the reason
for none and the test or run that covers it. R1 to R15 are the findings of "Design review of the
architecture" (sections "Findings", "Findings of the first review of the built SKY130 amplifier"
and, for R14 and R15, "Findings of the review of the sizing code's SKY130 design"). Three rows
come from a second reading of the plan, each checked with the shortest run that shows it on the
SKY130 schematic, one row holds the random draws of device faults, and the last holds the false
operating points of the small-signal benches.

Severity is what the case would cost the readout if it were left in. It is high where the readout
would fail or miss a binding figure, medium where a fault or a drift could pass sign-off unseen,
and low where only time or tooling is lost. Figures that a row needs are given in the design note
"fdota on SKY130", in the section that the row names.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. The CM loop bench cannot break a net of the extracted netlist.
     - high
     - ``benches/cmfb.sp`` measures the CM loop through the ports (T = H/(1-H)) and prints a
       negative margin for a loop of the wrong sign at DC.
     - ``tests/test_cmfb_probe.py`` compares it with a loop-gain probe in the schematic within
       2 deg (design note, "Common-mode loop measurement"). ``tests/test_measure.py`` checks the
       printed margin on a behavioural loop of either sign.
   * - R2. A DC operating point cannot see the CM loop sign, start-up or offset.
     - high
     - ``benches/dc.sp`` starts three copies in the TIA connection (from 0 V with ``vdd``
       ramping, from the stuck state and from ``vdd``), applies a 1 uA CM current step and prints
       its figures as magnitudes.
     - The fault ``reversed_cmfb_sense`` of ``signoff run``. ``tests/test_measure.py`` checks that
       the figures are magnitudes.
   * - R3. Halving the input pair barely moves the DC gain.
     - medium
     - The patch halves the finger count at the same finger width. The design is not thinned to
       catch the fault. ``sculpin size`` predicts the worst gain and UGBW of the halved pair before
       the fault run, and the page "Sizing" ("Planted faults") compares them with the run.
     - The faults ``half_width_input_pair`` and ``half_width_input_pair_ugbw`` of
       ``signoff run``, both open in ``signoff/pending`` (design note, "Planted faults").
   * - R4. Built netlists overwrote the committed ones.
     - medium
     - ``sculpin netlist`` writes under ``build/`` only.
     - The ``[[rebuilt]]`` entry of ``signoff/ota_sky130.toml`` compares
       ``cells/sky130/fdota.spice`` with the built netlist. ``tests/test_commands.py`` checks
       device lines worked out from ``designs/sky130/fdota.toml`` by reading it.
   * - R5. Readout benches measured bias artefacts.
     - high
     - None yet, because the ``tia`` and ``esd`` benches are not built.
     - Open as the ``sculpin:stretch:*`` rows of ``signoff/pending``.
   * - R6. Stability was sized at the wrong corner.
     - high
     - ``sculpin tables`` measures the resistance per square and the MIM capacitance per area at
       every resistor and capacitor corner and temperature of the limits files. ngspice holds the
       SKY130 resistor flat over temperature, because it ignores the model card's temperature
       coefficients there, so the hot corner of the nulling zero shows in simulation only through
       the transistors (the tables reference, "Passive tables"). ``sculpin size`` places the
       nulling resistor where Rz gm6 is least (low resistors at 125 C, at every supply) and predicts
       every row at the 45 combinations with the passive corner of each (the page "Sizing").
     - ``tests/test_passive.py`` (each corner against the kits' model files, corner order,
       temperature coefficients of SG13G2), ``test_passive_table_agrees_with_the_model_files`` of
       ``tests/test_table_proof.py`` for the built tables, and ``spec:phase_margin`` of
       ``signoff run`` (design note, "Margins").
   * - R7. Wildcard pending rows excused rows already met.
     - medium
     - ``signoff/pending`` names each row, item and fault exactly.
     - The ``lock`` check of every ``signoff run``.
   * - R8. CI did not fit in 60 minutes on 2 cores.
     - low
     - Budgets are wall time on 2 cores and add up to 45 minutes. Each ngspice process sweeps one
       device at one corner and loops the three temperatures inside it. The tables of one kit take
       2 min 10 s (SKY130) and 31 s (SG13G2) on 2 cores, within their 3 min.
     - The budget note ("Tables", run T1), ``test_temperatures_loop_inside_one_run`` of
       ``tests/test_tables.py`` and the step times that ``.ci/run`` prints.
   * - R9. The sign-off budget was not measured, and fault builds could redo everything.
     - low
     - Each fault entry builds with ``make cell KIT=sky130``, which writes only the SKY130
       netlist and ``fdota`` layout.
     - The budget note, with the time of one run of each bench on the extracted netlist
       multiplied by the run counts. SKY130 only.
   * - R10. The TIA had no margin on transimpedance or bandwidth across corners.
     - high
     - None yet, because the ``tia`` cell is not built.
     - Open as ``sculpin:stretch:KIT:transimpedance`` and ``sculpin:stretch:KIT:tia_bandwidth``.
   * - Start-up latch with the outputs at 0 V. In the TIA connection a cell that comes up with
       its outputs at 0 V and its first-stage outputs high stays there, and a bench that holds
       the inputs at ``vcm`` never sees it.
     - high
     - A start-up path (``M12`` to ``M16``, ``M13A``, ``M13B``) pulls both first-stage outputs
       down while the sense half of the CM error amplifier carries less than half the current of
       the ``vcm`` half. The ``dc`` bench starts one copy in the stuck state.
     - ``tests/test_startup.py``, at two corners with and without the pull-downs (design note,
       "Start-up"). The rows ``cm_error`` and ``cm_error_mismatch``.
   * - Single-ended preamplifier current moves the input common mode. Both inputs settle near
       ``vcm - I*RF/2`` and the input tail collapses.
     - high
     - A rule for the readout, which is not built yet. The preamplifier must drive ``inp`` and
       ``inn`` with equal and opposite currents, each 50 times the input current.
     - ``tests/cases/single_ended_input.sp`` (design note, "Input common mode in the TIA"). The
       reasons of the TIA rows in ``signoff/pending``.
   * - Model loading and the sign-off budget. At the plan's 8 s for each load of the SKY130
       models, the benches alone would overrun the sign-off budget.
     - low
     - None needed. ``signoff`` writes the corner's section of the kit's combined library as plain
       ``.include`` lines, which load in well under a second, and ``sculpin.spice`` does the same.
     - Run F of the design note ("Schematic runs"). The budget note.
   * - R11. The TIA loop is nearly unstable without a feedback capacitor.
     - high
     - Open case. The amplifier is not changed for it, because the feedback capacitor belongs to
       the readout cells.
     - ``tests/cases/tia_loop.sp`` prints the differential loop margin of ``fdota`` in the TIA
       connection, and ``tests/test_tia_loop.py`` checks the deck against a hand calculation. The
       margins at three corners are in the design note.
   * - R12. Every layout failure was taken as a laygo2 fallback.
     - medium
     - ``sculpin/layout/export.py`` catches only the named failures that mean laygo2 cannot draw a
       part.
     - ``tests/test_layout.py`` plants a programming error on a copy (patch in ``tests/cases/``)
       and expects the build to fail, and expects a fallback report of exactly ``none`` for the
       committed design.
   * - R13. Capacitance-only extraction.
     - medium
     - ``signoff/ota_sky130.toml`` takes the extraction from its ``parasitics`` variable, and
       ``-D parasitics=rc`` extracts wire resistance too. That netlist takes the whole run to
       about 7 times its CPU time, past the CI limit on 2 cores, so CI signs off with capacitance
       only and ``make rc`` simulates the worst combinations with resistance. The item stays open as a
       ``tool:`` row of ``signoff/pending``.
     - A whole ``signoff run`` with ``-D parasitics=rc`` and a rerun of the changed benches with
       it (design note, "Margins"), and ``make rc`` in every CI run.
   * - R14. The ``dc`` bench as first described held its copies with the inductors of ``ac``,
       which keep a copy started at 0 V stuck for the whole run.
     - high
     - The ``dc`` copies sit in the TIA connection, with 1 MOhm and the ``tia`` cell's 150 fF
       from each output to the opposite input, never the inductors of ``ac``. The capacitor damps
       the 8 MHz ringing of the TIA loop that set the time step.
     - ``tests/test_startup.py`` starts the copies with and without the pull-downs and with four
       weakened detectors, and the fault ``reversed_cmfb_sense`` of ``signoff run`` fails
       ``cm_error`` at every combination (design note, "Start-up" and "Margins").
   * - R15. The budgets left out runs that CI makes, and no ``dc`` or ``startup`` run was bounded.
     - medium
     - The budget page times one run of each bench and every step of a CI clone against its
       budget. One ``dc`` run is bounded at 2 s and one ``startup`` run at 1 s of CPU time on the
       extracted netlist at ss, 125 C and 1.62 V.
     - The budget page, with the CI clone that it names.
   * - R20. A fixed seed did not fix the design: scipy's seeded global methods change their stream
       between releases, and the staircase of whole fingers lets another draw end on another point
       of the same current.
     - medium
     - The search draws the first 32 points of the unscrambled Sobol set, which has no random
       stream, and ranks candidates by the least current (0.05 uA apart), then the largest margin
       on the thinnest row, then the longest sense resistor.
     - ``tests/test_search.py`` sizes the committed targets twice and requires identical files, and
       checks the first Sobol points and the ranking in both orders.
   * - R22. A gm/ID range spanning the tables leaves the body-voltage grid, and the error ended the
       sizing outside the search's handling of infeasible points.
     - high
     - The tables' body axis runs to 1.0 V on SKY130 and 0.8 V on SG13G2, past ``vcm`` of the
       highest supply. The input pair's gm/ID runs from the least that keeps the tail saturated at
       the lowest supply and temperature to the greatest whose gate stays within the targets'
       ``input_cap_pf`` (0.2 pF a side), inside the tables' branch. Every candidate is built inside
       the search's handling, and a refusal names a range end and what sets it.
     - ``tests/test_search.py`` (a candidate off the grid is refused, not raised), the table proof
       at the new body voltages and in weak inversion at -40 and 125 C
       (``tests/test_table_proof.py``), and run K5 of the sizing page.
   * - R23. A scanned global search could not meet the sizing budget.
     - medium
     - The tail is found by gallop and bisection, the sinks from their bisected bound with a scan
       that stops once its current passes the best found, and a count is priced by a lower bound
       of its current before it is built. The committed targets take about 24 s on one core, within
       the 30 s of the budget and past the 10 loops aimed for.
     - ``make speed`` (run B17 of the budget page) times the committed targets, the refused
       ``unreachable`` case and the lengthening ``high_gain`` case.
   * - Fault draws (seeds 20261221 and 20261222). Faults drawn from widths halved, lengths
       doubled, devices opened, gate pairs swapped and passives cut, each run through every bench
       at every corner with ``signoff sim --schematic``. The five survivors that stood open (M2
       alone and M7A alone at twice their length, M16 at twice its length, M16 and M12 at half
       their width) were drawn again on the present design in run D2.
     - medium
     - None of the five misses a row. M2 gives a systematic offset of up to 13.6 mV, which the
       20 mV of ``output_offset`` lets through, M7A lowers the supply current by about 20 uA, and
       the three detector faults raise the trip point by 15 to 36 mV without stopping the start.
       Each stays in ``signoff/pending`` as ``sculpin:draw:sky130:FAULT`` with its figures. The
       design was not weakened to catch them.
     - Run D2 (design note, "Fault draw"), and ``tests/test_startup.py``, which starts every
       ``dc`` copy and moves the trip point of the ``startup`` bench within hand bounds for four
       weakened detectors at ss, -40 C and 1.62 V.
   * - False operating points of the ``ac``, ``cmfb`` and ``noise`` benches. The kit's
       ``res_xhigh_po`` model turns negative far beyond the rails, where it behaves as a current
       source of about a milliampere, and the operating point search stopped in states with the
       sense or nulling node at -413 V to 1e14 V, the start-up detector fired and the first-stage
       outputs at 0 V. On the sizing code's first designs this voided 1 to 5 of the 90 ``ac`` and
       ``cmfb`` runs of a whole sign-off, and other search options (a shunt on every node, no gmin
       stepping, source stepping only, a transient operating point) only moved the failures to
       other combinations or hung. At cold combinations Newton and source stepping then failed
       and ngspice fell back to its transient operating point, which left 39 to 226 mV across the
       feedback inductors and, on one faulted cell, an output near each rail.
     - high
     - The three benches point every inner node within 60 mV of its value by a nodeset that
       follows the supply and the temperature, so Newton converges without stepping, and check
       the operating point before the analysis. With the sense node more than 0.2 V from ``vcm``
       or the detector output above a quarter of the supply, the search is repeated without gmin
       stepping, which steps the sources up as a supply does. The proof refuses an operating
       point with more than 1 uV across either inductor or from the transient fallback.
     - Runs C5 and S4 (design note, "Operating points of the small-signal benches"), with no
       run stepping or falling back, ``tests/test_balance.py``, and every ``signoff run`` of CI.
