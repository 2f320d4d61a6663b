Reduction and transient solver
==============================

A stage is a driver arc, the RC network of the net it drives, and the receiver pins at its far end.
This note covers the wire half of a stage up to the point where the Thevenin driver and Ceff take
over: how the extracted network is made distributed, how it is reduced to Elmore delays, three
admittance moments and a pi model, and how our own transient solver drives the full network and is
held to ngspice. The code is in ``src/net/``.

Distributed network
-------------------

Magic's ``extresist`` writes one resistor for each run of wire between junctions, so a straight test
wire comes out as a single resistor from pin to pin, with the contact stacks at both ends folded into
it. Spread by extresist's node shares, ``m1_min_2000_shielded`` was 233 fF, 1804 ohm, 233 fF with the
fold of the previous release (Design review of the architecture, third round), where a line of the same R and C has a pi of C/6 and 5C/6. A network like that makes the pi an identity and
pushes Ceff towards the total capacitance, and the ngspice reference reads the same network, so no
bench would show it.

After the fold, ``net::distribute`` splits every kept resistor along its drawn path. The wire step
knows the drawing, so it hands over the centre lines of the signal net (the trunk, and each branch of a
tree), the via stacks with their hand resistance and pad capacitance, and the pins. Each Magic node is
placed on the nearest centre line, or on a corner within 0.5 um of one. The path of a resistor is the
tree path between its two places. A stack on the path belongs to the resistor when the path changes
layer there, or starts from a node on another layer: a pin node sits on li1 under our label, and a
junction node on the trunk's metal.

The pieces of a path are then built as follows.

* A wire piece is cut into sections of at most 10 um, and shorter where the longest drawn path from the
  driver to a sink would get fewer than 20 sections (1 um on a 20 um wire, 5.5 um on ``clk_tree_4``).
* A stack keeps its own resistor, never spread along the wire.
* Every piece takes its share of Magic's resistor by its hand value (sheet resistance times squares,
  or the stack's contact resistance), so the resistance between any two of Magic's nodes is unchanged.
* Each section takes its share of the wire's capacitance by the kit's per-length capacitance for its
  layer, width and shields, half at each end. Each stack takes the area and fringe capacitance of its
  pads. The shares are scaled so that the net's total stays Magic's (the full extraction less the cells
  alone).

The fold check therefore still holds exactly on every net. A resistor whose Magic value lies more than
a factor of 1.5 from the hand value of its path was placed on the wrong shapes, and the net fails. The
run that wrote ``reports/extraction.md`` printed ratios between 0.992 and 1.065 for every resistor, the
high end being the clkbuf_4 pins, which keep about 2 ohm of the cell's li1.

Each net is written to ``build/wires/CASE/network.rc`` in our own text form (one ``c`` line a node and
one ``r`` line a resistor, in farad and ohm). The distributed ``m1_min_2000_shielded`` is committed as
``tests/fixtures/m1_min_2000_shielded.rc``, written by ``ustrip wires`` at the commit named in its first line.

Tree and reduction
------------------

``Tree::from_network`` roots the network at the driver pin and numbers the nodes outward, so that a
walk down the indices visits the leaves first. A resistive loop, a node with no path to the driver, a
negative, zero or non-finite element, and a net with no node or no sink each fail with the net's
name. Each sink gets its receiver's ``rise_capacitance`` or ``fall_capacitance`` from the written
Liberty, for the edge that reaches it, in our model and in the reference alike.

The Elmore delay of every node and the moments ``y1``, ``y2``, ``y3`` of the driving-point admittance
at the driver pin come from one pass from the leaves. The pi model is O'Brien and Savarino's:
``C_far = y2^2 / y3``, ``C_near = y1 - C_far``, ``R = -y3^2 / y2^3``. The net is taken as a lump of
``y1`` instead, and the report says why, in three cases:

* the net has one node;
* ``C_far`` is within rounding of nothing (no capacitance lies behind a resistor);
* the pi's ``R`` is below ``PI_FLOOR`` (1e-3) of the net's smallest resistor. A star of N equal
  branches has ``R = R_branch / N``, so this needs a fan-out of a thousand.

No test net comes near either rule: every one of the 54 has a pi.

Transient solver
----------------

``net::solver`` builds the nodal ``G`` and ``C`` of the tree with the Thevenin source (a ramp that
starts at ``t0`` and lasts ``dt``, behind ``Rd``) and integrates them by the trapezoidal rule. The
matrix ``G + 2C/h`` is a tree, so it is eliminated from the leaves once per step size and each step
costs a forward and a backward sweep, linear in the node count. Each step solves for the change of the
node voltages rather than the voltages. With whole voltages, rounding over the 400,000 steps of a
finely halved run moved crossings by up to 2 ps (a development run of the solver, not kept).

The first step is a fiftieth of the smallest positive value of ``dt``, ``Rd`` times the total
capacitance and the Elmore delay to the nearest sink. ``t0`` and ``t0 + dt`` fall on step boundaries.
A source with ``dt`` of 0 is a step at ``t0``, taken by one backward-Euler step, because the
trapezoidal rule rings on a step. The step is halved until no threshold crossing moves by more than
0.05 ps between two step sizes, at most 12 times, and a net that has not settled by then fails by name
with its last movement. Crossings are interpolated linearly between steps. Delays run from the
source's input-threshold crossing to each sink's output-threshold crossing, and slews between the slew
thresholds times the derate, all from the kit's Liberty header. The waveform at the driver pin is kept
for the Ceff step.

Switched receiver load
----------------------

A receiver's input can take less charge before its delay threshold and more after it (Liberty's
``receiver_capacitance1`` and ``receiver_capacitance2``), so ``solve_loaded`` takes receivers as a node
with a ``before`` and an ``after`` capacitance, and the tree's own capacitance at that node is then the
wire alone. ``solve`` is ``solve_loaded`` with no receiver. Its results are bit for bit those of the
solver before the change on 14 of the test nets with the five bench drivers and both edges, and the
ten bench decks have the same text.

A receiver's charge is ``before`` times its node's distance from the threshold on one side and
``after`` times it on the other, so it is continuous at the threshold. We apply the trapezoidal rule
to the charge rather than to ``C dv/dt``. A receiver whose node passes the threshold inside a step then
takes exactly ``before`` up to it and ``after`` beyond it, and the step need not be split. The side
that each node lands on is found by Newton's method on the piecewise-linear charge. The step is solved
with the sides at its start, and then again with the sides where the nodes landed, until the two
agree. ``G + 2C/h`` is factored again only when a side changes, which in a monotone swing is once per
receiver in a run. When every receiver's capacitance changes the same way, Newton's method changes
each side at most once after its first solve, so a step is allowed two solves more than it has
receivers, and a step that has not settled by then fails with the net's name. A mix of the two ways
settled in every solve we tried, which were 3040 random pairs of coupled receivers and 40 random
trees of eight nodes with seven receivers, both edges each (a development run, not kept). The first
step is taken from the net with each receiver at its smaller capacitance, and the run's horizon from
the larger.

A receiver that has not reached its threshold when every sink has passed its last one kept
``before`` over every crossing that is timed, so that is not an error. A sink that never crosses
fails by name, as without receivers.

The ngspice reference writes each receiver as its charge as well: a capacitor of ``before`` on the
node, and a B source ``v=max(v(node)-Vth,0)`` (``min`` on a falling edge) on a capacitor of the
difference, whose current an F source of gain 1 or -1 draws from the node. Both are plain
capacitors, which ngspice integrates by their charge. We don't use ngspice's behavioural capacitor
(``C = 'expression'``), because ngspice's input reader turns it into a current of the expression
times dv/dt, and on one step into 10 fF and then 20 fF behind 1 kohm it landed 4.1 fs from the closed
form against 0.02 fs for the charge form (a development run, not kept). On one R behind a step,
switching at 40 % of the swing, the charge form comes within 0.7 fs of the closed form on both edges
with 10 fF then 30 fF and the reverse (unit test ``a_switched_capacitor_deck_follows_the_closed_form``,
which fails past 0.01 ps).

Solver bench
------------

``ustrip solver-bench`` holds the solver to ngspice on the same linear networks: every test net, both
edges, and five drivers.

.. list-table::
   :header-rows: 1

   * - Driver
     - Rd
     - dt
   * - ``rd300_dt10p``, ``rd300_dt300p``
     - 300 ohm
     - 10 ps, 300 ps
   * - ``rd3k_dt10p``, ``rd3k_dt300p``
     - 3 kohm
     - 10 ps, 300 ps
   * - ``rd3k_step``
     - 3 kohm
     - 0 (a step, as the Ceff step will give where no ramp fits)

Every ramp starts at 20 ps. One deck holds all 54 nets of one driver and edge side by side, each with
its own PWL source behind ``Rd``, run with ``reltol=1e-6`` and a maximum step of a thousandth of the
run. We split the edges because a deck of both took about three times as long as a deck of one (54
ladders of 300 nodes, 15 to 22 s against 4 to 7 s on one core, in a development timing run that is
not kept). A step
is written as a DC source at the final rail with every node started at the first rail by ``.ic`` and
``uic``, which ngspice takes with no rise time; a PWL with two corners at one time is accepted with a
warning, and what it does there is left to ngspice's breakpoints. On one RC behind 3 kohm the step
deck lands within 7.3 fs of the closed form (unit test
``a_step_deck_with_both_edges_matches_the_closed_form``, which fails past 0.02 ps).

The figure is the worst, over every sink, edge and driver, of the delay or slew error over the larger
of 1 % and 0.5 ps, printed as ``solver = X`` for the ``[[spec]]`` row ``solver``. Reference outputs are
kept in ``build/refs/solver`` under an FNV-1a hash of the deck text, so a rerun with the same networks
simulates nothing.

signoff 1.6c refuses the row, because the command never reads ``$SIGNOFF_NETLIST``: the bench has no
cell and no device model in it. The row therefore stands in ``signoff/pending`` with a ``tool:`` reason,
and the same figure gates CI in the ``solver bench`` step of ``scripts/test``, which fails above 1.

Hand checks
-----------

``ustrip hand-check --net`` runs in CI after the wire step.

.. list-table::
   :header-rows: 1

   * - Check
     - Hand value
     - Bound
   * - Elmore delay of a three-segment ladder
     - the sum of each R times the C below it
     - 1e-9
   * - moments and pi of one R and one C
     - ``y1 = C``, ``y2 = -R C^2``, ``y3 = R^2 C^3``, so ``C_far = C``, ``C_near = 0``, ``R_pi = R``
     - 1e-9
   * - a uniform line behind a series ``Rv``
     - ``y1 = C``, ``y2 = -C^2 (Rv + Rl/3)``, ``y3 = C^3 (2 Rl^2/15 + 2 Rv Rl/3 + Rv^2)``, and a ladder of
       200 sections against it
     - 1e-9, 0.5 % for the ladder
   * - solver on one RC behind ``Rd`` with a ramp, both edges
     - the closed form of a ramp into an RC
     - 0.01 ps
   * - solver with a switched receiver: a line of ten sections (2 kohm, 100 fF) with 10 fF then 20 fF
       at its end, and the reverse, behind 1 kohm and a 50 ps ramp, both edges
     - ngspice on the same line with the receiver written as its charge
     - 1 % or 0.5 ps, whichever is larger
   * - the pi of every 500 and 2000 um straight test wire, pin loads left out
     - a line behind ``Rv``, with ``Rl`` from the sheet resistance and squares, ``Rv`` the hand
       resistance of the driver's stack and ``C`` the network's own
     - 3 % of ``C`` for the capacitors, 3 % for ``R_pi``

The last check is the one that the single-resistor network failed. Note that the line alone is the
wrong reference: on ``m3_min_500`` the stacks are 34 of 113 ohm, and ``C_far`` of the drawn structure
is 12 % above ``5C/6``.

Results
-------

These figures come from the run named in ``reports/reduction.md`` (``ustrip solver-bench --report
reports`` at 20aa6a6 on 2 cores, with the networks of the wire run at e0a84ea named in
``reports/extraction.md``), and from ``ustrip hand-check --net`` on the same networks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - solver against ngspice
     - 0.080 of the bound over 2080 delay and slew figures of 54 nets, both edges and five drivers; the
       worst is the falling slew of ``m3_min_500_open`` behind 3 kohm with a 300 ps ramp, 256.353 ps
       against 256.557 ps
   * - reduction
     - every net has a pi; none falls back to a lump
   * - pi of the 24 straight wires of 500 and 2000 um
     - every capacitor within 0.27 % of ``C`` and every ``R_pi`` within 0.24 % of the line behind its
       stack (``m1_min_2000_shielded``: 75.75 fF, 861.73 ohm, 390.39 fF against 75.70 fF, 861.70 ohm,
       390.44 fF)
   * - time of the bench
     - 11.7 s on 2 cores with no kept reference; ngspice 11.7 s and our solver 10.7 s of one-thread time,
       so the solver took 0.92 of ngspice's time
   * - solver on ladders
     - 14.4 ns a node and step from 100 to 10,000 nodes, the same number of steps at every size
   * - solver with a switched receiver against ngspice (``ustrip hand-check --net`` at 01dfdea)
     - 0.0088 of the bound at worst, the delay with 20 fF then 10 fF, 199.06 ps against 199.08 ps
       (with 10 fF then 20 fF, 177.42 ps against 177.41 ps). The kit's thresholds are the same on
       both edges, and so are the figures.
