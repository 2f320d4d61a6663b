Design review
=============

Each row is a case in which the design, as first planned, gives a wrong or unchecked figure. Rows 1 to 9
come from the review of the architecture, which worked the cases from the kit's tables and small models
without simulation. Rows 10 to 14 are the cases of the second review of the plan (issue 4). Rows from 15
on were found while building the first cell. A row whose part is not built yet names its pending row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - clkinv_2 on 2000 um shielded met1: a Ceff loop that returns the total capacitance, or swapped pi
       capacitances, moves the far-end delay by only 5 to 9 %, while the SDF ``IOPATH`` moves by 16 to 35 %
       and nothing judges it.
     - high
     - A driver-pin row judges the table delay at Ceff against ngspice's driver-output crossing (5 % or
       2 ps). ``INTERCONNECT`` is the far-end delay less the ``IOPATH``.
     - Not built yet: ``unbuilt:bench-driver-pin``, ``unbuilt:ceff``, ``unbuilt:fault-ceff-total``,
       ``unbuilt:fault-pi-swap``, ``unbuilt:sdf``.
   * - 2
     - Odd ring of clkinv_2: every turn flips the edge at each stage, so slews compared turn to turn
       alternate and never meet the 0.1 ps rule.
     - high
     - A turn is 2N stages, and each stage and edge is compared with itself.
     - Not built yet: ``unbuilt:bench-ring``.
   * - 3
     - dfrtp_4 CLK to Q on 2000 um met2 with rise and fall driver resistance swapped: on the fall edge no
       ramp fits, and a crash is no catch.
     - high
     - An infeasible fit sets ``dt`` to zero, flags the stage and still prints its figures.
     - Not built yet: ``unbuilt:ceff``, ``unbuilt:fault-rd-swap``.
   * - 4
     - Most kit holds are negative (dfrtp_4 reaches -0.85 ns). A one-sided search stops at 0, and a latch
       setup reference run has no Q edge, so its measure fails silently.
     - high
     - Signed offsets from a -2 to +2 ns window, doubled up to 3 times until bracketed, else the point
       fails. A measure that fails inside a loop fails its point.
     - The failed-measure part is built: the runner test ``a_deck_whose_measure_fails_fails_with_the_point_name``.
       The bisection is not built yet: ``unbuilt:constraints``.
   * - 5
     - The clock-gate trunk gives about 340 fF of Ceff on dlclkp_2 and 1.8 ns of slew at the dfrtp_4
       clocks, past the kit's axes.
     - high
     - Slew axis to 3 ns; load axis to the larger of the 3 ns output-slew load and 1.2 times the largest
       study Ceff. A lookup outside the grid is an error.
     - Unit test ``just_past_the_last_index_fails``; the clkinv_2 grid reaches 3 ns and 855 fF (run of
       ``reports/characterize.md``). The study Ceff term waits for ``unbuilt:bench-path``.
   * - 6
     - CI on 2 cores: the stage bench as planned needs 432 circuits, each loading the models, four times.
     - high
     - Reference decks hold every stage of an arc; references are kept by deck hash; CI runs a fixed
       sample.
     - The characterisation half is built: delay runs share each model load among up to 40 points, and
       ``scripts/test`` prints the time of each step. The benches are not built yet: ``unbuilt:bench-stage``.
   * - 7
     - 20 um met1 between two clkinv_2: the folded network holds 2.2 fF while the reference has the
       receiver's 5.2 fF gate, so the table delay is 26 % off.
     - medium
     - Each sink gets its receiver's Liberty pin capacitance for the edge.
     - Not built yet: ``unbuilt:wires``, ``unbuilt:bench-stage``.
   * - 8
     - Shield wires with no device terminal crash Magic's ``extresist``.
     - medium
     - Shields are joined through vias to the cells' VGND rails; a crash or an empty network fails its net.
     - Not built yet: ``unbuilt:wires``. The cell extraction fails on an empty netlist (unit test
       ``netlist_without_devices_is_empty``).
   * - 9
     - The whole library needs 3 to 5 CPU hours, not tens of minutes.
     - medium
     - The full run is made outside CI and named in the committed Liberty's header.
     - Header of ``lib/tt/ustrip_tt.lib``.
   * - 10
     - dlclkp_2: GATE changing near the CLK rise while the gate is disabled. The review expected a runt
       GCLK pulse with GATE rising just after CLK. At tt with 100 ps edges and 5 fF that side shows none
       (GCLK stays at 0.06 % of VDD past -57.9 ps), but the mirrored setup side does: with GATE falling
       141.7 to 153 ps before CLK, GCLK ends low after peaking at 75 % to 12 % of VDD, which the
       "settles to the captured value" rule accepts.
     - high
     - Clock-gating setup and hold pass an offset only if GCLK stays below 10 % of VDD through the CLK
       high phase (``doc/method.rst``, constraints). On the setup side this moves the limit from 141.7 to
       154 ps in the run below.
     - Not built yet: ``unbuilt:constraints``, ``review:gclk-runt``. Simulated by
       ``tests/cases/review/gclk_runt.sp``, reported in ``reports/review_cases.md``.
   * - 11
     - dlxtp_1 setup taken where Q only just settles: at tt, Q settles for D 193.5 ps before GATE falls,
       with a D to Q delay of 900 ps against 364 ps normally, so a path at that limit is optimistic.
     - high
     - Latch setup is the offset at which D to Q delay is 10 % above its value with D 5 ns earlier, and
       Q must still settle. That gives 206 ps in the run below.
     - Not built yet: ``unbuilt:constraints``, ``review:latch-setup``. Simulated by
       ``tests/cases/review/latch_setup.sp``, reported in ``reports/review_cases.md``.
   * - 12
     - The constraint check reruns the same bisection, so a swapped table or a wrong reference edge
       passes. Pulse width and pin capacitance had no bound of our own.
     - high
     - Each constraint kind and edge gets a one-point check in a separately written deck: just inside
       passes, just outside fails. Pulse width the same.
     - Pin capacitance is built: ``ustrip hand-check`` against a separately written pulse deck, 3 %
       bound, unit tests ``swapped_edges_and_a_factor_of_two_fail``. Constraints and pulse width are not
       built yet: ``unbuilt:constraints``, ``review:constraint-checks``.
   * - 13
     - dfrtp_4 removal measured by moving RESET_B falling: Q ends at 0 for every offset, and a
       first-crossing check returns about 380 ps, the race of reset against clock-to-Q, where the
       removal found by releasing RESET_B after CLK is 299 ps.
     - high
     - Removal has its own row: RESET_B rises after CLK with D = 1, and the limit is the smallest offset
       at which Q stays low without a glitch.
     - Not built yet: ``unbuilt:constraints``, ``review:removal``. Simulated by
       ``tests/cases/review/removal.sp``, reported in ``reports/review_cases.md``.
   * - 14
     - A met2 branch that crosses a placed cell to reach its pin: folding drops the wire's R and C over
       the cell, and the stage row cannot see it because model and reference share the folded net.
     - high
     - Fold only the kit cell's own shapes and keep added routing and vias; check on one short net that
       the folded wire capacitance equals the full extraction less the cells-only extraction.
     - Not built yet: ``unbuilt:wires``, ``review:folding``.
   * - 15
     - Magic 8.3.629 with ``extract no all`` followed by ``extract do capacitance`` and ``coupling`` gives
       coupling capacitances about 100 times too large (26 fF from A to VPB of clkinv_2). Read through the
       search path, the kit's cell also gets its ``.ext`` written into the kit's folder.
     - high
     - The script keeps Magic's default options and loads a copy of the ``.mag`` in a work folder of its
       own.
     - Unit test ``extracts_clkinv_2`` (A to VNB between 0.1 and 1 fF).
   * - 16
     - A 3 ns input into 0.5 fF gives a negative delay (-34 ps on the fall of clkinv_2), which a check for
       positive delays would drop as a failed point.
     - medium
     - Negative delays are kept. Only a slew that is not positive fails the point.
     - The clkinv_2 tables hold the negative entries, and the sign-off's arcs check passes on them.
   * - 17
     - With both axes at 14 points, 17 centres of the clkinv_2 grid still miss the 2.5 % refinement
       tolerance, the worst by 1.49 times it (about 3.7 %), all at slews above 0.7 ns.
     - low
     - None within the 14-point limit. The misses are under the specification's 5 %, and the sign-off's
       between-point check passes. Each is printed by the run and counted in the report.
     - ``reports/characterize.md``; pending row ``refine:sky130_fd_sc_hd__clkinv_2/tt``.
   * - 18
     - Integrated until the cell settles, the charge into a pin on the rise equals the charge out on the
       fall, so rise and fall capacitance are equal and a swap between them can't be seen.
     - low
     - None needed, because such a swap changes nothing. The hand check says so, and still fails a swap
       where the two differ by more than twice its bound.
     - ``ustrip hand-check`` output in CI; unit test ``equal_edges_pass_and_say_a_swap_would_not_show``.
   * - 19
     - At ngspice's default gmin of 1e-12, the gmin conductances carry most of the leakage of a small
       cell: clkinv_2 with A low gives 6.59 pW, of which 0.116 pW remains at 1e-15.
     - medium
     - Every deck runs at gmin 1e-15, and ``signoff/ustrip.toml`` gives the sign-off the same option.
     - The sign-off's leakage items and ``ustrip hand-check`` (leakage against VDD times I(VDD)).
   * - 20
     - The architecture gives each arc one initial phase, as in ``init = { RESET_B = "1", D = "1", Q = "0" }``
       for dfrtp_4 CLK to Q. The falling row of that arc needs Q at 1 before the edge, which no single
       phase gives both rows.
     - medium
     - ``init`` is one table for every row or a list with one table a row. Outputs named in it must
       reach their level before the edge, or the point fails.
     - Unit tests ``initial_phases_shared_or_per_row`` and
       ``an_unsettled_supply_or_a_wrong_initial_level_fails_the_point``; test
       ``initial_phases_set_the_flip_flop_before_its_clock`` on the extracted dfrtp_4.
   * - 21
     - A point's result depends slightly on which points ran before it in the same ngspice process
       (0.01 of the refinement tolerance between two splits of the clkinv_2 grid). With runs split by the
       core count, a centre close to the tolerance could add a row on one machine and not on another,
       and the rebuilt Liberty would not match the committed one.
     - low
     - Every round is split into 8 runs whatever the core count, so every machine simulates the same
       decks.
     - The sign-off's ``rebuilt`` check in CI.
