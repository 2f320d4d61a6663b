Design review
=============

Each row is a case in which the design, as first planned, gives a wrong or unchecked figure. Rows 1 to 9
come from the review of the architecture, which worked the cases from the kit's tables and small models
without simulation. Rows 10 to 14 are the cases of the second review of the plan (issue 4). Rows 15 to
21 were found while building the first cell, rows 22 to 30 while building dfrtp_4, rows 31 to 37
while building the scan, enable, latch and clock-gate cells, rows 38 to 42 while building the test
wires and their extraction, rows 43 to 59 while building the reduction, the solver, Ceff and the stage
benches, with the DRC of the test layouts and the kpex pin that came with them, rows 60 to 68 while
building the SPEF and SDF writers, their OpenSTA read-back and the peer timing, and rows from 69 on in
later reviews of the documents and the check tables. A row whose part
is not built yet names its pending row in ``signoff/pending``.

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
     - Runner test ``a_deck_whose_measure_fails_fails_with_the_point_name``; search tests on a made-up
       register (``hold_limits_found_from_either_side`` finds a limit of -1.19 ns,
       ``an_unbracketed_point_fails_with_its_name``); the dfrtp_4 hold tables, most of whose entries are
       negative (``lib/tt/ustrip_tt.lib``). The latch setup is not built yet: ``unbuilt:latch-checks``.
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
     - The characterisation half is built: delay runs share each model load among up to 40 points, a
       check's whole search runs in one process, CI characterises the sample of ``signoff/sample.toml``
       and reads the rest from the committed library (210 s of the 596 s CI run on 8 cores), and
       ``scripts/test`` prints the time of each step. The benches are not built yet:
       ``unbuilt:bench-stage``.
   * - 7
     - 20 um met1 between two clkinv_2: the folded network holds 2.2 fF while the reference has the
       receiver's 5.2 fF gate, so the table delay is 26 % off.
     - medium
     - Each sink gets its receiver's Liberty pin capacitance for the edge.
     - Unit tests ``pin_loads_follow_the_edge`` and ``a_missing_or_foreign_network_fails_by_name`` (the
       rise and fall loads land on the sink); the solver bench loads every sink so. The stage bench is
       not built yet: ``unbuilt:bench-stage``.
   * - 8
     - Shield wires with no device terminal crash Magic's ``extresist``.
     - medium
     - Shields are joined through vias to the cells' VGND rails; a crash or an empty network fails its net.
     - Not built yet: ``unbuilt:wires``. The cell extraction fails on an empty netlist (unit test
       ``netlist_without_devices_is_empty``).
   * - 9
     - The whole library needs 3 to 5 CPU hours, not tens of minutes.
     - medium
     - The full run is made outside CI and named in the committed Liberty's header. The four cells of
       this release took 3657 CPU s, dfrtp_4 alone 2794 s.
     - Header of ``lib/tt/ustrip_tt.lib``; ``reports/characterize.md``.
   * - 10
     - dlclkp_2: GATE changing near the CLK rise while the gate is disabled. The review expected a runt
       GCLK pulse with GATE rising just after CLK. At tt with 100 ps edges and 5 fF that side shows none
       (GCLK stays at 0.06 % of VDD past -57.9 ps), but the mirrored setup side does: with GATE falling
       141.7 to 153 ps before CLK, GCLK ends low after peaking at 75 % to 12 % of VDD, which the
       "settles to the captured value" rule accepts.
     - high
     - Clock-gating setup and hold pass an offset only if GCLK stays below 10 % of VDD through the CLK
       high phase (``doc/method.rst``, checks). On the setup side this moves the limit from 141.7 to
       154 ps in the run below.
     - Unit test ``a_gclk_runt_past_a_tenth_of_vdd_fails_though_it_settles``; the dlclkp_2 one-point
       checks in CI; ``ustrip review-cases`` in CI runs the case's circuit against the written limits.
       Both sides pass.
   * - 11
     - dlxtp_1 setup taken where Q only just settles: at tt, Q settles for D 193.5 ps before GATE falls,
       with a D to Q delay of 900 ps against 364 ps normally, so a path at that limit is optimistic.
     - high
     - Latch setup is the offset at which D to Q delay is 10 % above its value with D 5 ns earlier, and
       Q must still settle. That gives 206 ps in the run below.
     - Unit test ``latch_setup_is_judged_on_d_to_q_from_either_side``; the dlxtp_1 one-point checks in
       CI; ``ustrip review-cases`` in CI, which misses by a few ps at the case's 5 fF load and stands in
       ``signoff/pending`` as ``miss:review-latch-setup``.
   * - 12
     - The constraint check reruns the same bisection, so a swapped table or a wrong reference edge
       passes. Pulse width and pin capacitance had no bound of our own.
     - high
     - Each constraint kind and edge gets a one-point check in a separately written deck: just inside
       passes, just outside fails. Pulse width the same.
     - ``ustrip hand-check``: pin capacitance against a separately written pulse deck (3 %, unit test
       ``swapped_edges_and_a_factor_of_two_fail``); every dfrtp_4 check kind and edge against
       ``constraint_check.sp`` in CI. The sign-off's faults ``hold_tables_swapped`` and
       ``pulse_width_doubled`` must fail that check. At the middle point the check can see a swap of
       two tables only where they differ by more than twice its margin, and says so where they don't.
       The same check runs on every kind and edge of sdfxtp_1, edfxtp_1, dlxtp_1 and dlclkp_2.
   * - 13
     - dfrtp_4 removal measured by moving RESET_B falling: Q ends at 0 for every offset, and a
       first-crossing check returns about 380 ps, the race of reset against clock-to-Q, where the
       removal found by releasing RESET_B after CLK is 299 ps.
     - high
     - Removal has its own row: RESET_B rises after CLK with D = 1, and the limit is the smallest offset
       at which Q stays low without a glitch.
     - The dfrtp_4 ``removal_rising`` table, checked at its middle point by ``ustrip hand-check`` in CI;
       the case is still simulated by ``tests/cases/review/removal.sp`` (``reports/review_cases.md``).
   * - 14
     - A met2 branch that crosses a placed cell to reach its pin: folding drops the wire's R and C over
       the cell, and the stage row cannot see it because model and reference share the folded net.
     - high
     - Fold only the kit cell's own shapes and keep added routing and vias. A cell is everything reached
       from its device terminals without passing the li1 node under our mcon, which becomes the pin
       node. The wire's capacitance is the full extraction less the cells extracted alone (row 40).
     - Unit tests ``a_via_stack_over_the_cell_keeps_its_r_and_c`` and ``a_shape_of_the_kit_cell_is_folded``;
       the fold check of ``ustrip wires`` on every net (capacitance against the full extraction less
       the cells alone, pin-to-pin resistance against the unfolded landings).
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
       fall, so rise and fall capacitance are equal by construction (clkinv_2 5.516 fF both) and the swap
       test can't see a swap between them. It can see a factor of 2 and a wrong sign, and a swap wherever
       the two edges differ by more than twice its bound, which with this definition happens only where
       a pin's charge has not settled in its window.
     - low
     - The definition stays until the stage bench can judge which one predicts a receiver's load. The
       charge over the input ramp alone, which does differ between edges, is reported beside it.
     - ``ustrip hand-check`` output in CI; unit test ``equal_edges_pass_and_say_a_swap_would_not_show``;
       ``reports/characterize.md``; pending row ``review:pin-capacitance-window``.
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
   * - 22
     - The initial phase settled for 0.5 ns, and a dfrtp_4 state still drawing 0.24 uA passed the 1 uA
       quiet limit, which biased its energy by about 0.75 fJ a nanosecond of window.
     - high
     - A delay arc settles 10 ns after its phase, and the supply is quiet when its late current is within
       20 times the state's leakage plus 10 nA and no longer falls. A pure multiple of leakage can't be
       met: the current of dfrtp_4 falls for microseconds after an edge (8.4 nA 5 ns after a clock edge
       in the first full run, 0.12 nA 5 ns after a data edge in ``tests/cases/supply_tail.sp``, 10 to
       30 pA of leakage).
     - Unit tests ``quiet_just_inside_and_just_past_each_limit`` and
       ``an_unsettled_supply_or_a_wrong_initial_level_fails_the_point``; the first full run, whose clear
       arc failed at a 5 ns settle and 5 nA floor.
   * - 23
     - An operating point of dfrtp_4 settles in whichever stored state it finds, and a nodeset on Q
       does not move it, so the leakage of a stored state can't come from an operating point. A short
       transient reads the slow tail instead (4.1 nA at 10 ns against 11.0 pA at 30 us,
       ``tests/cases/supply_tail.sp``).
     - medium
     - The state is set by its initial phase and held 30 us with Gear integration, and the mean of the
       last 5 us must agree with the 5 us before within 5 %. The hand check reads one instant at the end
       of a 60 us run.
     - ``ustrip hand-check`` (leakage) in CI; the twelve dfrtp_4 states of ``lib/tt/ustrip_tt.lib``.
   * - 24
     - A largest step of a hundredth of the edge, at least 0.05 ps, made one dfrtp_4 CLK to Q point with
       its 13 ns of initial phase and settling cost 158 s of analysis, which would put the flop's grid at
       CPU hours and past CI's budget.
     - high
     - Runs with an initial phase take a 50 ps largest step and a grid of forced time points from the
       edge on, which kept delay, slew and charge within 0.08 % of the 0.05 ps run at about a hundredth
       of its time.
     - ``tests/cases/step_size.sp``; CPU times in ``reports/characterize.md``.
   * - 25
     - A check offset taken between the starts of two ramps of different length is not Liberty's: at a
       3 ns constrained slew the D ramp alone is 5 ns, and the setup came out at 2.78 ns where the
       crossings are 0.28 ns apart.
     - high
     - Offsets are taken between the input-threshold crossings, and each ramp starts its share of
       itself before its crossing.
     - The search tests place the made-up register's law on the crossings; the one-point checks use
       their own stimulus placed the same way and must agree within 5 ps or 5 %.
   * - 26
     - The written output slew kept ``slew_derate_from_library``'s factor, which the input ramp applied,
       so a library with a derate other than 1 would have its slews off by that factor.
     - medium
     - The measured slew is divided by the derate before it is written.
     - Unit test ``the_written_slew_has_the_derate_divided_out``.
   * - 27
     - The falling edge of a pin-capacitance run started from whatever stored state the operating point
       found. On dfrtp_4 RESET_B that was Q high, so the fall cleared Q (3.873 fF), while the hand check's
       single pulse had cleared Q on its rise first (3.750 fF), a 3.3 % miss of the 3 % bound.
     - medium
     - The falling edge's instance raises the pin first and lets the cell settle, so both edges start
       from the state that the pin's low level gives, as in the hand check.
     - ``ustrip hand-check`` in CI (pin capacitance of every dfrtp_4 pin); the first hand check of the
       full run, which failed on RESET_B.
   * - 28
     - ABC in Yosys 0.69 refuses a library with fewer than three combinational cell classes, so the six
       cells of the design can't be mapped onto.
     - high
     - nand2_1 and clkbuf_4 join the library, characterised and signed off with the rest.
     - ``ustrip map-design`` in CI, which maps ``tests/cases/designs/lfsr7.v`` onto the written library
       (7 dfrtp_4, 3 nand2_1, 2 clkinv_2).
   * - 29
     - ABC prints a warning that the network is combinational on every run inside Yosys (its
       sequential sweep ``scorr``, in synth's own ABC pass and in ``abc -liberty``), so a no-warning
       rule would either fail every run or let a line through.
     - low
     - The script runs ``synth -noabc`` and gives ``abc`` the default script less ``scorr``, which has
       nothing to sweep between registers, and any warning fails.
     - Unit test ``yosys_and_abc_warnings_fail``; ``ustrip map-design`` in CI.
   * - 30
     - The hold search failed an offset only when clock to output grew past 10 %, while the definition
       and the one-point check hold it within 10 % on both sides, so a data change that sped the output
       up would have passed the search and failed the check.
     - low
     - The search fails an offset whose clock to output falls more than 10 % under its reference too.
       The CI sample's fresh dfrtp_4 hold tables came out byte-equal to the committed ones after the
       change.
     - Test ``a_hold_that_speeds_clock_to_output_up_fails_too``; the sign-off's ``rebuilt`` check.
   * - 31
     - A setup or hold row in which the constrained pin can't change the output, such as sdfxtp_1's
       scan enable with D equal to SCD, has no limit to find: the search either runs off its window
       or returns the noise of a race that does not matter.
     - medium
     - Each setup and hold row is evaluated through the storage function at both levels of its pin,
       and a row in which both give the same stored value is refused, as is a row whose output does
       not end at the stored value.
     - Unit tests ``a_scan_enable_row_with_d_equal_to_scd_is_refused`` and
       ``held_outputs_follow_the_enable_and_the_gate``.
   * - 32
     - Rows whose output must hold (edfxtp_1's enable falling in time, the clock gate disabled in
       time, data moving after the latch has closed) could not be written, because a setup or hold
       row had to move its output, and a settle-only rule would pass a runt.
     - high
     - Such a row keeps its output at a level and fails an offset where the output leaves 10 % of VDD
       of it at any time from the related edge to the end of the run. It has no pushout.
     - Unit test ``a_gclk_runt_past_a_tenth_of_vdd_fails_though_it_settles`` (a made-up gate whose
       runt settles to 0); the one-point checks of every held row in CI.
   * - 33
     - The delay runs stopped 12 kohm times the load after the edge, and dlxtp_1 into the 600 fF
       probe of the largest load did not reach 80 % of its swing by then, so the slew measure failed.
     - medium
     - The run goes on for 30 kohm times the load.
     - The first development run, which failed on dlxtp_1 D to Q.
   * - 34
     - An initial phase that moves a weak output leaves it charging a large load at the edge.
       sdfxtp_1, dlxtp_1 and dlclkp_2 drew 24 uA, 1.1 uA and 0.39 uA 10 ns after the phase into the
       600 fF probe, and the quiet check failed, as it should.
     - medium
     - The edge comes 100 ps a fF of the run's largest load later (ten time constants of 10 kohm), and
       the points go to the runs in order of load.
     - Unit test ``initial_pulses_come_before_the_settle_step_and_the_edge``; the first development
       run, which failed on the three cells.
   * - 35
     - The CLK pulse widths of sdfxtp_1 and edfxtp_1 came from rows in which Q rises through D. The
       sign-off found the cells still failing 9 to 10 ps above the written width where Q falls, or
       where the scan side of the mux carries the data.
     - high
     - Pulse-width rows move Q both ways, and on sdfxtp_1 through both sides of the mux; the widest
       row is written.
     - The sign-off's ``arcs`` check (196 of 196 items on the development library).
   * - 36
     - An input's own ``internal_power`` was written without a ``when``, although its rows hold the
       other inputs at one state. sdfxtp_1 D toggling with CLK and SCE low takes 35.9 fJ for a rise and
       a fall, and 0 to 10 fJ in the other states, so a reader would take the worst state for every one.
     - medium
     - The group names the levels that every row of the pin holds in a ``when`` (``!CLK&!SCE`` for
       sdfxtp_1 D).
     - Unit tests ``pin_power_sits_on_its_input_in_pj`` and ``a_pin_whose_rows_share_no_level_gets_no_when``;
       ``tests/cases/sdfxtp_1_d_energy.sp`` simulates every state; the sign-off's energy item.
   * - 37
     - The leakage of a stored state was the mean over the last 5 us of a 30 us run. On sdfxtp_1 and
       edfxtp_1 the supply current still falls there, and the hand check at 60 us found 9 states of
       sdfxtp_1 and one of edfxtp_1 between 10 % and 17 % lower, against its 10 % bound.
     - medium
     - The run holds the state for 300 us with steps of at most 1 us, and the last two 50 us windows
       must agree within 2 %. In the slowest sdfxtp_1 state the current at 300 us is 0.5 % above its
       2 ms value (``tests/cases/leakage_tail.sp``). The hand check reads one instant at 600 us.
     - ``ustrip hand-check`` (leakage) in CI; the hand checks of the development library, which failed
       on the ten states.
   * - 38
     - The kit cells' pin labels name the signal net several times. extresist keeps a node for each,
       and ext2spice merges every name of the net into one SPICE node, so the driver's and the
       receiver's pins became one node and the wire was shorted (a 0.034 ohm path between the two
       pads in the deck of a 20 um met3 wire, in a development run of the Magic script on a layout
       drawn by hand, before the layout writer existed).
     - high
     - After the GDS is written the script erases every label and puts one of ours on li1 at each
       pin's mcon, and we read Magic's resistance file (``.res.ext``), whose nodes keep their names
       and places, instead of the SPICE deck.
     - Unit tests of ``rc::read_res_ext``; every net of ``ustrip wires``, whose landing-to-landing R
       agrees with kpex (``reports/extraction.md``).
   * - 39
     - extresist merges every node that joins two resistors, so the li1 node under a receiver's mcon
       vanished into one resistor of our mcon and 5.12 ohm of the cell's li1 (the same development
       run). The fold could then only keep the cell's li1 or drop our contact.
     - medium
     - ``extresist simplify off`` and our label at the contact. The landing node is the node in the
       contact's square reached from the cell. Where extresist still merges the contact's node into the
       label's, about 2 ohm of the pin's li1 stays in the wire (clkbuf_4 pins, clk_tree_4 +4.3 % against
       kpex).
     - Unit test ``a_cell_whose_pin_has_no_landing_node_fails``; ``ustrip wires`` fails a net whose
       cell has no landing node.
   * - 40
     - Magic 8.3.629's extresist leaves the net's substrate capacitance on the net's own node (or drops
       it with the node), spreads only the coupling capacitance, by area over li1 and metal alike, and
       the deck writes the coupling a second time. Spreading the net's total by those shares gives the
       20 um wires -26 % to +45 % against the full extraction less the cells alone.
     - high
     - The net's capacitance is read from Magic's C extraction (``.ext``), and the wire's is the full
       extraction less the cells alone. Its spread over the nodes follows the drawn geometry (row 43).
     - Fold check of ``ustrip wires`` on every net; the 20 um nets print the share-only figure.
   * - 41
     - kpex 0.6.12 takes half the kit's sidewall coefficient (its sidewall extractor divides by 2
       twice, after the redefinition in Magic 8.3.679), while Magic 8.3.629 takes all of it. On the
       shielded 500 um met1 wire the coupling to the shields is 113.2 fF in Magic's ``.ext`` and
       56.6 fF in kpex's netlist (``build/wires/m1_min_500_shielded`` of the run named in
       ``reports/extraction.md``), and every shielded net misses the 15 % C bound.
     - high
     - No bound is widened and the peer gets no factor of ours. kpex is pinned at 0.4.2, the last
       release whose sidewall extractor divides by 2 once, so a pair of wires gets the kit's whole
       coefficient as in Magic 8.3.629 (read in each release's ``sidewall_and_fringe_extractor.py`` and
       ``tool_version_constraints.py``; no release has an option for it). 0.4.2 writes a different
       netlist and report, so the reader was rewritten. It also counts the gate poly's fringe to the
       substrate, which moves the 20 um open nets from about +9 % to about -11 %.
     - Comparison of ``ustrip wires``: every net within its bounds, shielded C within 1.1 % from
       500 um (``reports/extraction.md``); kpex's hand checks within 1.7 % of the full coefficient.
   * - 42
     - kpex on a layout with 16 dfrtp_4 receivers took 320 s on one core (a kpex run pinned to one core
       on the first clk_tree_16, which had dfrtp_4 receivers); with dfrtp_4 at the end of the three
       clock-tree levels as well, the first whole run of ``ustrip wires`` on 6 cores took 26 CPU minutes,
       past the 8 minutes on 2 cores of the architecture.
     - medium
     - The clock-tree levels drive clkbuf_4 as a real tree level does; the clock-gate trunk keeps its
       16 dfrtp_4. kpex jobs run largest first and log warnings only. Two runs on 2 cores then took
       462.8 s and 501.8 s, so the budget is held by 4 % at best and ``cpu:wires`` stays pending.
     - Time printed by ``ustrip wires`` and by ``.ci/run``.
   * - 43
     - ``m1_min_2000_shielded`` folded to one 1804 ohm resistor with 233 fF on each pin, because
       extresist writes one resistor a run of wire and the fold spread C by its node shares. The pi was
       233 and 233 fF where a line has 78 and 389 fF, so the reduction was an identity, and the ngspice
       reference read the same network, so no bench could see it.
     - high
     - Every kept resistor is split along its drawn path into sections of at most 10 um (at least 20 on
       the longest path), each with its share of R by the hand value, and the wire's C is placed by the
       kit's per-length capacitance of each section and the pads of each stack, scaled to Magic's total.
     - Fixture ``tests/fixtures/m1_min_2000_shielded.rc`` (``C_far / C`` within 3 % of 5/6, a swap moves
       ``C_near`` by more than half of C); ``ustrip hand-check --net``: the pi of all 24 straight wires
       of 500 and 2000 um within 0.27 % of C; the fold check of ``ustrip wires``, still exact.
   * - 44
     - Magic folds the contact stacks into the wire's resistor (34 of 113 ohm on ``m3_min_500``). Spread
       along the wire they would put the stack's R among the wire's C, and the uniform line alone would
       then be the wrong reference (``C_far`` of the drawn structure is 12 % above ``5C/6`` there).
     - medium
     - Each stack on a resistor's path keeps a resistor of its own, with its share by the hand contact
       resistance. The hand check is a line behind a series ``Rv``.
     - Unit tests ``a_straight_wire_keeps_its_totals_and_its_stacks`` and
       ``a_path_that_turns_down_a_branch_passes_the_junction_stack``; the straight-wire pi check.
   * - 45
     - A Magic node placed on the wrong drawn shape would share out R and C wrongly while the fold
       check's totals still held.
     - medium
     - A resistor whose Magic value lies more than a factor of 1.5 from the hand value of its drawn
       path fails its net. The run of ``reports/extraction.md`` gave 0.992 to 1.065 on every resistor.
     - Unit test ``a_resistor_far_from_its_drawn_path_fails_just_past_the_factor``; the line printed for
       every net by ``ustrip wires``.
   * - 46
     - A source with ``dt`` of 0 is a step, on which the trapezoidal rule rings, and solving for whole
       node voltages let rounding build up over the 400,000 steps of a finely halved run, moving
       crossings by up to 2 ps at the twelfth halving (a development run of the solver).
     - high
     - One backward-Euler step at the step, then the trapezoidal rule; every step solves for the change
       of the voltages.
     - Unit tests of a step on one node against ``ln 2`` and ``ln 4`` of ``Rd C``, of a step on a net that
       takes a lump, and of the halving limit; the bench driver ``rd3k_step`` on every net.
   * - 47
     - ngspice takes a PWL with two corners at one time with only a warning, and what it does there is
       left to its breakpoints, so a reference step could differ from our ideal step.
     - medium
     - A step deck has a DC source at the final rail with every node started at the first rail by ``.ic``
       and ``uic``.
     - Unit test ``a_step_deck_with_both_edges_matches_the_closed_form`` (within 7.3 fs of the closed
       form, fails past 0.02 ps).
   * - 48
     - signoff 1.6c refuses the figure of a bench that reads no ``$SIGNOFF_NETLIST``, and the solver
       bench has no cell or device model in it.
     - medium
     - The ``solver`` spec row stands in ``signoff/pending`` with a ``tool:`` reason, and the same figure
       gates CI in our own step. ``ustrip check-pending`` takes a ``tool:`` row only for one named spec
       row, never for a wildcard or for ``arcs`` or ``reference``.
     - ``scripts/test`` step ``solver bench`` (fails above 1); unit test
       ``a_spec_row_that_signoff_cannot_run_may_stand_with_a_tool_reason``.
   * - 49
     - 30 of the 54 test layouts broke Magic's DRC: shields at minimum spacing from the wire came within
       0.05 um (met1) and 0.025 um (met2) of the wider stack pads, and on met3 of the junction pads and a
       tie pad (met1.2, met2.2, met3.2, 960 error tiles in all), and the trees' junction via2 stood on a
       met2 branch with no pad (via2.4a).
     - medium
     - Magic's DRC (``drc(fast)``) runs on every flattened layout with its cells before extraction, and
       an error fails the case by name. Shields step out around a pad wider than the wire, and a
       junction via2 stands on a met2 pad. The layout writer also measures every net-to-shield gap.
     - ``ustrip wires``: 54 of 54 clean; unit tests of the shield gaps (the old 0.050 um met1 gap fails,
       5 nm inside the rule fails, the rule itself passes) and of the DRC report reader. In ``drc(full)``
       every case still fails LU.2, LU.3 and nwell.4, the same errors as its cells alone, because no tap
       cell is placed (``miss:wires-taps``).
   * - 50
     - With a ``[[spec]]`` row limited to tt by ``corners`` and its reason, signoff 1.6c no longer fails
       its liberty items ``ss/present`` and ``ff/present`` (it only notes "corners with no lib: ss, ff")
       and fails the run because their pending rows cover nothing, so the missing corners would drop
       off the list.
     - medium
     - The corners stand in ``signoff/pending`` under keys of our own, ``unbuilt:corner-ss`` and
       ``unbuilt:corner-ff``, each saying why it left its signoff key.
     - ``signoff run signoff/ustrip.toml`` in CI (SIGNOFF OPEN, liberty 28 of 28).
   * - 51
     - On the 2000 um shielded nets the Thevenin ramp behind ``Rd`` from the slew slope makes the far-end
       slew 10 to 16 % slow (dfrtp_4 CLK to Q fall on ``m2_min_2000_shielded``: 909 ps against 782 ps) and
       the driver-pin delay about 5 % fast. The played-back ramp in ngspice gives our solver's figures within
       0.03 ps, so the error is the driver model's: one resistance holds the whole edge, while the
       transistors drive the wire's tail harder than the slope suggests.
     - high
     - None in this release; the current-source driver of the next release replaces the ramp. Each such
       stage stands in ``signoff/pending`` under ``miss:stage:KEY`` with its figures and is left out of the
       ``stage`` and ``driver_pin`` figures, and a listed stage of the run that meets the bound fails the
       ``listed_passing`` row.
     - ``ustrip stage-bench`` (sample in CI, ``--full`` for ``reports/stage.md``); unit tests of the
       listed-miss rows (garbled key, a listed stage that passes, a key that names nothing)
   * - 52
     - On short nets where the receiver pins are a large share of the load (``clk_tree_4``,
       ``ring_fan_8``, ``m2_2x_100_open``), falling edges are 6 to 8 % slow at the pin and the far end,
       and the lumped table at C_total is as slow: the receivers take less charge before their threshold
       than their pin capacitance. No load definition fixes both figures on every tree (C1 alone fixes
       ``clk_tree_4`` and moves ``ring_fan_8``'s slew out, C1 then C2 the other way round).
     - medium
     - ``capacitance`` stays the model's receiver load. The two receiver capacitances of every input pin
       and edge are characterised and written in Liberty, and the stage report compares the four loads;
       the stages stand in ``signoff/pending``.
     - stage report, Receiver loads; ``review:pin-capacitance-window`` closed with these figures
   * - 53
     - One reference deck an arc put up to 64 dfrtp_4 receivers in one circuit, and ngspice's subcircuit
       expansion grows with the square of the transistor count (6.1 s for 16 dfrtp_4, 118 s for 64), so
       the sample took 976 s on 3 cores.
     - medium
     - A reference deck holds at most 600 transistors, so a ``cg_trunk_16`` instance stands alone; the
       sample's figures were unchanged (3.257 both ways) and it took about 300 s.
     - stage sample in CI, its time in the closing note
   * - 54
     - OpenSTA and Yosys read a misnamed ``receiver_capacitance3_fall`` with no warning, so a clean read
       says nothing about the receiver groups.
     - low
     - Our reader takes exactly the four names, the CI sample's rebuild fails on a pin without the group,
       and the capacitance hand check simulates C1 and C2 of each edge in its own deck.
     - reader unit tests; ``ustrip hand-check --check capacitance``
   * - 55
     - A sink behind a milliohm resistor sets a first solver step of attoseconds, and the run filled the
       memory with the driver waveform.
     - medium
     - A run of more than ten million steps fails by the net's name.
     - unit test ``a_run_of_too_many_steps_fails_by_name``
   * - 56
     - ngspice writes ``C = 'expression'`` as a behavioural current of the expression times dv/dt; a step
       into 10 fF then 20 fF landed 4.1 fs from the closed form.
     - low
     - The switched receiver of the hand check is written as plain capacitors on a charge node, which
       lands within 0.7 fs.
     - unit test ``a_switched_capacitor_deck_follows_the_closed_form``; switched receiver hand check
   * - 57
     - A slow input into a light load gives a negative delay, so the fitted ramp starts before the
       driver's input crossing, which a solver source can't.
     - low
     - The source's frame is moved so that it starts at 0, and every delay is counted from the moved
       input crossing.
     - unit test ``a_negative_start_moves_the_source_frame``
   * - 58
     - The stages that the specification names for the ``ceff_total`` and ``pi_swap`` faults
       (clkinv_2 on ``m1_min_2000_shielded``) are listed misses, so they can't catch a fault.
     - medium
     - Both faults are caught on the kept stages of the sample (clkinv_2 fall on ``m1_min_500_shielded``
       the furthest, 1.225 and 1.186), and ``rd_swap`` fails ``stage`` by a figure on every falling arc
       whose swapped ``Rd`` leaves no ramp to fit.
     - ``[[fault]]`` entries ``ceff_total``, ``pi_swap`` and ``rd_swap`` in the sign-off
   * - 59
     - The solver multiplies a measured slew by the slew derate, while the tables and the stage
       reference divide by it.
     - low
     - None yet: the kit's header gives a derate of 1.0, so no figure moves, and ``Levels`` takes a
       derate only in (0, 1].
     - named here; no test
   * - 60
     - OpenSTA's first ``read_liberty`` sets the command units to the library's ns and pF, so a
       ``set_cmd_units -time ps`` before it is lost and every input slew in ps is read as ns.
     - high
     - ``tcl/stages.tcl`` sets the units after linking.
     - read-back SDF session (every arrival within 0.1 ps); writer hand check
   * - 61
     - OpenSTA times no clear or preset arc by default, so dfrtp_4 RESET_B to Q reaches no sink.
     - medium
     - ``sta_preset_clear_arcs_enabled`` is set in every session.
     - read-back on the ``dfrtp_4 RESET_B to Q`` stages of the sample
   * - 62
     - A flop's clock pin left open starts an unclocked CLK to Q path in OpenSTA, and its 482.5 ps
       outran the annotated 364.9 ps of the clear arc on ``m2_2x_100_open``.
     - high
     - Every side pin of a driver is tied, to its row's level or low where the row leaves it free.
     - read-back SDF session
   * - 63
     - OpenSTA 3.1.0 finds a latch output's slew and wire delays only from the enable arc, so behind
       dlxtp_1's D to Q with GATE tied high it gives a slew and wire delays of 0.
     - medium
     - None of ours: a peer tool's limit. The SPEF wire delays are printed and not judged, the stages
       are left out of the peer report, and ``opensta:latch-d-to-q`` stands in the pending list.
     - ``ustrip read-back`` and ``ustrip peer-timing`` fail without the pending row
   * - 64
     - ``get_property`` of an arrival crashes OpenSTA 3.1.0 before timing is updated.
     - low
     - ``sta::find_timing_cmd 1`` runs before the first property.
     - every session
   * - 65
     - Our SPEF wire delay taken as the far-end delay less the ``IOPATH`` holds the gap between the table
       at Ceff and our solver's own driver-pin crossing, 6.4 ps on every sink of ``cg_trunk_16``, and
       OpenSTA's wire delay looked 47 % short there.
     - medium
     - The wire delay is our solver's far-end crossing less its driver-pin crossing, on the same run.
     - read-back SPEF session
   * - 66
     - arnoldi's wire delays run up to 28.1 % over our solver's on the 2000 um open wires at the 406 ps
       slew, past the 25 % read-back bound, where dmp_ceff_elmore stays within -18.5 % and +2.0 %.
     - low
     - The read-back session uses dmp_ceff_elmore, OpenSTA's default; the peer report gives both
       calculators against ngspice.
     - ``ustrip read-back --full``; ``reports/peer_timing.md``
   * - 67
     - Two names that differ only in escapes (``clk[0]`` and ``clk\[0\]``) are one net to OpenSTA.
     - medium
     - A design's names are kept canonical, and two that share a canonical form fail with both names.
     - unit test in ``src/spef.rs``
   * - 68
     - An ``IOPATH`` with ``()`` for the edge an arc lacks is counted as not annotated by OpenSTA's
       ``report_annotated_delay``, although the arrival uses its value.
     - low
     - None needed: the read-back judges arrivals, not the annotation report.
     - read-back SDF session on the clear arc
   * - 69
     - The method placed a pin's side pins at the first row moving it; the mux pins of edfxtp_1 and
       sdfxtp_1 are measured deselected.
     - low
     - The method states the rule the code follows.
     - none, documents only
   * - 70
     - 3 by 3 check tables missed the transistors between grid slews by up to 25 bounds, -13.1 ps
       written against +48.8 ps at dfrtp_4 D hold fall.
     - high
     - Axes gain slews where searches between them miss, 17 an axis, then 33 and 65.
     - check points
   * - 71
     - dfrtp_4 clock pulse rows held D = 1 only; with D = 0 the low pulse needs 263.5 ps, not 239.9 ps.
     - high
     - Rows with D = 0 for both pulses.
     - check point ``dfrtp_4-clk-pulse-fall-122-d0``
   * - 72
     - Two characterisation runs at once in one tree write the same ``build/runs`` folders.
     - medium
     - Each runs in a tree of its own; a sample cell read ``from`` a library merges their libraries.
     - unit test in ``src/sample.rs``
   * - 73
     - dlclkp_2 GATE hold rise wrote -62.31 ps at 63.7 ps slews, passing a GCLK pulse; 5 to
       122.5 ps was judged at 24.7 ps.
     - high
     - Neighbours over 9 times apart are also judged near their arithmetic mean.
     - check point ``dlclkp_2-gate-hold-rise-64-64``
