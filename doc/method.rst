Characterisation method
=======================

A cell is characterised from its truth table. ``cells/CELL.toml`` lists the pins, the function of each
output and, for each Liberty timing arc, rows of pin states. We extract the kit's layout of the cell with
Magic (capacitance only, flat, ports in the kit's SPICE order) into ``build/extracted/CELL.spice``, and
that netlist is both what we simulate and what the sign-off simulates again.

Cell files
----------

A state is ``0``, ``1``, ``R`` (rises once), ``F`` (falls once), a pulse sequence such as ``RF``, or
``x`` for a free side pin. A free side pin is simulated at both levels and the slower result kept, so a
delay is the worst over the states that its ``when`` allows. For example, the ring stage:

.. code-block:: toml

   [[arc]]
   kind = "combinational"
   related = "A"
   pin = "Y"
   sense = "negative_unate"
   rows = [ { A = "R", Y = "F" },
            { A = "F", Y = "R" } ]

An arc may carry ``init``, an initial phase that sets the stored state by clock or reset pulses before
the edge, never by ``.ic`` on internal nodes. It is one table for every row or a list with one table a
row. The CLK to Q arc of dfrtp_4, for example, clears Q with a RESET_B pulse before the rising row and
clocks a 1 in before the falling row:

.. code-block:: toml

   init = [ { RESET_B = "FR", D = "1", Q = "0" },
            { CLK = "RF", D = "1", RESET_B = "1", Q = "1" } ]
   rows = [ { CLK = "R", D = "1", RESET_B = "1", Q = "R" },
            { CLK = "R", D = "0", RESET_B = "1", Q = "F" } ]

The pulses of an initial phase are 1 ns apart with 50 ps edges. One step after the last of them every
pin moves to its level for the row. A delay arc's edge then comes 10 ns later, because its energy needs a
quiet supply before the edge, and a check's edge 1 ns later, because a check measures no energy. An
output named in the initial phase must lie within 10 % of VDD of its level before the edge, or the
point fails. Measures start at the edge, so the pulses before it are never taken for it. A test runs
this arc on the extracted dfrtp_4 (``tests/cases/dfrtp_4_clk_to_q.toml``).

The supply is judged quiet over the last 0.45 ns before the edge. Its mean current there may exceed the
leakage of the starting state (the inputs' levels and the outputs that the initial phase sets, looked up
among the cell's leakage states) by 20 times plus 10 nA, and may have fallen from the window a
nanosecond earlier by at most half of itself plus 10 nA. The floor is there because a flop's supply
current falls slowly for microseconds after its last edge: in the first full run dfrtp_4 drew 8.4 nA
5 ns after a clock edge, and ``tests/cases/supply_tail.sp`` shows 0.4 uA half a nanosecond after a data
edge and 0.12 nA 5 ns after it, against 10 to 30 pA of leakage. At the floor the bias on an
energy is 18 aJ for each nanosecond of its window. A phase that has not settled draws far more (the
reading review saw 0.24 uA).

Sequential cells
----------------

A cell with a stored state names its storage in Liberty's own terms, and the writer puts it into the
Liberty as an ``ff`` or ``latch`` group, or as a clock-gating cell with its pin roles and state table:

.. code-block:: toml

   [storage]
   kind = "ff"
   state = ["IQ", "IQ_N"]
   clocked_on = "CLK"
   next_state = "D"
   clear = "!RESET_B"

A check (``setup_rising``, ``hold_rising``, ``recovery_rising``, ``removal_rising``,
``min_pulse_width``) is an arc whose ``pin`` is the constrained pin and whose ``output`` is the output
that judges it. Its rows give the constrained pin's edge, which picks the table (``rise_constraint`` for
a rising pin or a high pulse, ``fall_constraint`` otherwise), and the output's edge, or for removal the
level it must keep. The writer places each timing group under the pin it constrains, and an arc it
can't place is an error. A ``[[power]]`` list gives edges of an input at which every output holds
(CLK toggling with D equal to Q), whose energy is written as that input's own ``internal_power``. A cell
with storage lists every leakage state with the initial phase that sets it.

Leakage of a state that needs an initial phase can't come from an operating point, which settles in
whichever state it finds (a nodeset on Q did not move it). The state is set by its phase and held for
300 us with Gear integration and steps of at most 1 us, and its leakage is the mean supply current over
the last 50 us, which must agree with the 50 us before within 2 %. On dfrtp_4 the current was 4.1 nA at
10 ns, 57 pA at 300 ns, 17 pA at 3 us and 11.0 pA at 30 us (``tests/cases/supply_tail.sp``). The scan
flop falls slower: in one of its states it was 8.5 % above its 2 ms value at 30 us and 0.5 % above it at
300 us (``tests/cases/leakage_tail.sp``).

Every row must give a state for each input, the related pin must switch, and in a delay arc only the
related pin and the output may switch. A row that breaks a rule is an error that names the cell, the
arc and the row.

A setup or hold row may also hold its output at a level, where the constrained pin decides that the
stored value stays: an enable that falls in time on edfxtp_1, a clock gate disabled in time, or data
that moves after a latch has closed. Each setup and hold row is evaluated through the storage function
(``next_state`` of a flop with IQ at the output's starting level, ``data_in`` of a latch, the enable of
a clock gate) at the constrained pin's level at the related edge, and again at the other level. If
both give the same value, the pin can't disturb the output in that row and the row is refused. This
is why the scan-enable rows of sdfxtp_1 put D and SCD at unequal levels. The row's output must also end
at the value the function stores.

Decks and measurement
---------------------

The decks in ``decks/`` are SPICE templates whose ``{name}`` fields the program fills in. SPICE
expressions in them use quotes, so that a brace is always a field. Each deck prints ``point = LABEL``
before the results of a point and the results as ``name = value`` lines, which is all the program
reads. A line saying that a measure failed fails the point it stands under, by name.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
   * - ``delay.sp``
     - delay, slew and supply charge of every row, one instance and one supply a row, over a list of
       (slew, load) points; also the energy of an input's own edges with the outputs holding
   * - ``constraint.sp``
     - the bisection of a check, for each constrained slew of one row and related slew
   * - ``capacitance.sp``
     - charge into an input pin on its rise and its fall at the second index slew, over the whole swing,
       over the input ramp alone, and before and after the input's delay threshold
   * - ``leakage.sp``
     - supply power of every static state from an operating point
   * - ``leakage_phase.sp``
     - supply power of every stored state, 300 us after its initial phase
   * - ``capacitance_check.sp``
     - hand check of pin and receiver capacitance: one pulse through an ammeter, integrated over 4 ns a
       half and split where the pin crosses the input threshold
   * - ``energy_check.sp``
     - hand check of internal energy: one edge of each row and side state at the middle grid point, with
       its initial phase, the supply charge integrated over at least 10 ns after the edge
   * - ``leakage_check.sp``, ``leakage_check_phase.sp``
     - hand check of leakage: supply current of each static state at an operating point, or at the end of
       a 600 us run after its initial phase, times VDD
   * - ``constraint_check.sp``
     - hand check of a check: one offset inside and one outside the written limit

Pin capacitance is the charge into the pin over its whole swing until the cell settles, divided by
VDD, at the second index slew. The side pins are held at the levels of the first row of the first arc in
the cell file whose related pin is the pin, with a free pin at 0. A pin that no arc is related to, such
as a flop's data or select pin, is measured in the cell's first leakage state. For the mux pins of
edfxtp_1 (D, DE) and sdfxtp_1 (SCD, SCE) that is a state in which they can't move Q, and they draw more
charge in a state where they select, so their written capacitance is not the largest over states.
The falling edge's run raises the pin first and lets the cell settle, so that a stored state is the
same for both edges. Because the charge is taken until the cell settles, rise and fall come out
nearly equal. The report gives the charge over the input ramp alone beside it.

A receiver takes less charge than its pin capacitance before the input's delay threshold and more after
it, so one number makes a sink's delay slow and its slew fast at once. The same run therefore splits the
charge of each edge at the moment its linear ramp passes the threshold (``input_threshold_pct_rise`` or
``input_threshold_pct_fall`` of the kit's header), which the program computes and writes into the deck.
C1 is the charge up to that moment over the swing up to the threshold, and C2 the charge from there until
the cell settles over the rest of the swing. On a fall, the swing up to the threshold is VDD less the
threshold voltage. For clkinv_2 A the full tt run that started at d816da3 (``reports/characterize.md``) gives C1 4.58 fF
and C2 6.46 fF on the rise, and 3.80 fF and 7.24 fF on the fall, against 5.52 fF over the whole swing. Every input pin carries both pieces of each edge in a
``receiver_capacitance`` group, in pF like ``capacitance``. The CI sample reads them from the committed
library for every cell it does not characterise, and a committed pin without them fails by cell and pin.

The hand checks run after characterisation (``ustrip hand-check``) and read the written Liberty back.
Their bounds are our own, because the sign-off compares these figures only within a factor of 1.35:
3 % on pin capacitance, 10 % on internal energy and 10 % on leakage. The hand check of pin capacitance
finds each threshold crossing on the pin in its own deck and holds C1 and C2 of both edges to the same
3 %. Exact figures swapped between the edges fail it wherever C1 or C2 differs between them by more than
3 %, and for a pin where neither does, the check says that a swap would not show.

Every deck runs at gmin 1e-15, and the sign-off is given the same option. At ngspice's default of
1e-12 the gmin conductances carry most of the leakage of a small cell: clkinv_2 with A low shows 6.59 pW
at 1e-12 and 0.116 pW at 1e-15, as the sign-off's own leakage runs of this release report.

Thresholds, the slew derate and the units are read from the header of the kit's Liberty for the corner
and written unchanged into ours. The input is a straight ramp whose 0 to 100 % time is the table slew
divided by the slew thresholds' span, times the derate. A measured output slew is divided by the derate
before it is written, because a reader multiplies the table value by it (the kit's derate is 1).

After an initial phase the edge comes 10 ns after the last pin has moved, plus 100 ps for every fF of
the run's largest load. An output that the phase moved must have charged its load before the edge, or
the quiet check fails: sdfxtp_1, dlxtp_1 and dlclkp_2 still drew 24 uA, 1.1 uA and 0.39 uA 10 ns after
their phase into the 600 fF load probe of the first development run. The extra time is ten time
constants of a 10 kohm output. The points of an ngspice run share the edge of its largest load, and
the points are given to the runs in order of load, so that a light load rarely waits out a heavy one's
settle.

After an initial phase a delay run takes steps of at most 50 ps, and a source on a node of its own
forces a time point every grid step from the edge on, 600 of them (a twenty-fifth of the slower of input
ramp and output edge, 1 to 10 ps). ``tests/cases/step_size.sp`` compares this on dfrtp_4 CLK to Q at
5 ps input slew with a 0.05 ps largest step: at 0.5 and 50 fF, delay and slew agree within 0.01 % and
charge within 0.08 %, at 1.5 s against 158 s of analysis for the 0.5 fF load. A run with no initial
phase is short and takes the grid step as its largest step, without the grid.

The internal energy of an edge is the supply energy from the input edge to the end of the run, less the
leakage over that window, less ``C_load * VDD^2`` on a rising output. The leakage term uses the supply
current before the edge, which is a few pW against energies of fJ. A slow input into a light load gives
a negative delay (the output crosses before the input does), and such entries are kept.

Index grid
----------

The base grid has 9 slews, log spaced from 5 ps to 3 ns, and 9 loads, log spaced from 0.5 fF to the load
at which the slower output edge reaches 3 ns at the first slew. That load comes from a straight line
through runs at 200 and 600 fF. We then simulate the centre of every grid cell, and where the bilinear
delay or slew misses that run by more than 2.5 % or 1 ps, the row and column through the centre are
added. The centres are checked again until none misses or both axes hold 14 points. Each round is split
into 8 ngspice runs whatever the core count, so every machine simulates the same decks.

Checks
------

A check is found by a signed bisection on the offset between the input-threshold crossings of the two
edges, as Liberty reads it, or on the width of a pulse between its crossings. Every larger offset is
easier, so a search looks for the smallest offset that passes. A search on the starting grid simulates
both ends of -2 to +2 ns (0 to 2 ns for a pulse width). While both ends give the same outcome, the window
moves past the end that agrees and doubles, up to 3 times, at one run a step. The bracket is then halved
until it is no wider than 0.24 ps (4 ns halved 14 times). A search between grid points starts instead
from its interpolated value with a window of 7.8 ps, which may double 12 times and so reach as far. A
point that is never bracketed, whose low end passes while its high end fails, whose initial phase leaves
the output away from its level, or whose reference run fails prints a failed line and fails by name.
The searches of a job run inside one ngspice process (``constraint.sp``), up to six points of one row,
because loading the kit's models takes about as long as a search. The written limit is the passing end
of the last bracket.

.. list-table::
   :header-rows: 1

   * - Check
     - An offset passes when
   * - setup, recovery
     - the output settles to the new value, and clock to output is at most 10 % above its value with the
       data (or RESET_B release) 5 ns earlier
   * - hold
     - the output settles to the captured value and stays within 10 % of VDD of it, and clock to output
       is within 10 % of its value with the data change 5 ns later
   * - setup or hold whose output holds
     - the output stays within 10 % of VDD of its level from the related edge to the end of the run
   * - latch setup (dlxtp_1)
     - D to Q is at most 10 % above its value with D 5 ns before GATE falls, and Q settles to the new D
   * - clock-gate setup and hold (dlclkp_2)
     - enabled in time, as a flop's setup and hold on CLK to GCLK; disabled in time, GCLK stays below
       10 % of VDD for the whole CLK high phase, so a runt that settles back to 0 still fails
   * - removal
     - RESET_B rises after CLK with D = 1, and Q stays within 10 % of VDD of 0 throughout
   * - pulse width
     - the output reaches its new value and stays within 10 % of VDD of it

Every output carries 2 fF. A pulse narrower than its ramp is cut to a triangle that keeps its width
between the crossings, so a search can narrow it to nothing. Where two rows fill the same table, the
larger limit is kept. A flop's pulse width therefore has a row for each value that Q takes, because the
high pulse must pass D to Q and the low pulse must let the master take D, and either can take longer
when D is 0 than when it is 1.

A table is related slew by constrained slew, and a pulse width has one axis of related slews. It starts
on the first, fifth and last base slews (5, 122.5 and 3000 ps) and is then refined, because the limits
bend sharply between about 100 ps and 1 ns of slew and a straight line between those grid slews misses by
tens of picoseconds. At the first level an axis can take 17 slews, the 9 base slews and the geometric
means of neighbouring ones. Each round searches the slew half way (in that list) between neighbouring
slews of an axis, on the middle slew of the other axis, and a point whose bilinear value misses its
search by more than the specification's bound (5 % or 2 ps) adds its slew to the axis. When no such point
misses, the centre of every grid cell is searched. A centre that misses has the points half way along its
cell's edges searched as line points in the next round, so that only an axis that bends gains a slew.
Where none of them misses, the bend lies in both axes at once and the centre adds both of its slews. The
table is judged on the points between grid points of its last round, the centres among them, which lie
off the grid in both axes and in the last interval of each. A table that still has a judged point missing
the bound when nothing more can be searched or added at 17 slews goes on to the second level, where an
axis can take 33 (the means of neighbours again, 1.22 times apart), and then to the third, where it can
take 65 (1.11 times apart), and is refined there in the same way. A table that meets the bound at one
level never reaches the next, so its slews and searches are those a run that stops there gives.

The point half way between neighbours in that list is their geometric mean. A bilinear reading of a
smooth bend errs most half way between them in linear measure, and at the geometric mean of neighbours
q times apart by 4 sqrt(q) / (1 + sqrt(q))^2 of that: 0.86 for neighbours 5 times apart, but 0.56 for the
first and middle slews of the starting grid, 24.5 times apart. So once nothing more can be searched or
added, a table's middles are judged: every round from then on also searches, between neighbours more
than 9 times apart (where the mean would see under three quarters of the error), the slew of the present
level nearest their arithmetic mean, on the lines and in the centres, by the same rules. Between 5 and
122.5 ps that is 55.1 ps, where the geometric mean is 24.7 ps. A table whose middles meet the bound keeps
the grid it had without them. The check tables of a cell are refined in the same rounds, so that each round keeps the
workers busy. A table whose worst judged point misses the bound at slews that no axis can take at the
third level is left out of the library and must stand in ``signoff/pending`` as
``miss:check-table:CELL/KIND/PIN/EDGE``, or the run fails. The README's results give the tables that went
on past the first level and those left out.

Each check kind and edge is then checked at the middle point of its table by ``ustrip hand-check``,
in a deck written separately (``constraint_check.sp``, with its own stimulus): the written value 5 ps or
5 % (whichever is larger) inside the limit must pass, and the same distance outside must fail. Two
planted faults in the sign-off (a swap of the rise and fall hold tables, a doubled pulse width in the
built Liberty) must fail that check. The same hand check runs the rows of
``tests/cases/check_points.toml``, each a check, an edge and slews between the starting grid slews. A row
may add a row of pin states of its own to the cell file's rows of that edge. The written value is read
there by bilinear interpolation, as a timer reads it, and must pass at the specification's bound inside
and fail at the same distance outside. A row that misses stands in ``signoff/pending`` as
``miss:check-point:NAME``, and a listed row that meets the bound fails the hand check.

Mapping and the timed path
--------------------------

``ustrip map-design`` maps ``tests/cases/designs/lfsr7.v``, a seven-bit LFSR with an active-low
asynchronous reset, onto the written library with ``tcl/map_design.tcl`` (``dfflibmap`` for the
registers, then ``abc``), and fails on any Yosys or ABC warning and on any cell that is not in the
library. ``ustrip path-check`` times the result with OpenSTA (``tcl/path.tcl``, an ideal clock with a set
transition) and simulates the worst register-to-register path in ngspice: the launch flop's CLK to Q,
then each stage on the extracted netlists, every net loaded by all of its receivers as transistor
instances and side inputs held at their non-controlling levels. The launch flop's Q is set by its
initial phase. The data arrival at the capture flop's D pin must be within 10 % of OpenSTA's, the
specification's bound for whole timed paths.

A second design, ``tests/cases/designs/gated_bank.v``, uses the sequential cells the way our users do:
a four-bit bank with a write enable, an enable flop, a transparent latch and a scan flop. The same
script reads it as SystemVerilog, logs the intended ``always_latch`` without a warning, and runs
Yosys's ``clockgate`` pass on the written library before ``dfflibmap``. A file beside each design
(``gated_bank.toml``, ``lfsr7.toml``) lists the cells the netlist must hold, with their counts and
whether Yosys maps them or the RTL places them by name. The mapping report names both kinds, and a
count that differs, a cell that is missing or one not in the library fails the step.

.. list-table::
   :header-rows: 1

   * - Cell
     - In gated_bank
     - How it gets there
   * - dlclkp_2
     - 1
     - ``clockgate -liberty`` in front of the four bank flops, which share the ``load`` enable
   * - dfrtp_4
     - 4
     - ``dfflibmap``, the bank with its reset
   * - edfxtp_1
     - 1
     - ``dfflibmap``, which maps an enable flop onto the ``next_state`` with DE
   * - dlxtp_1
     - 1
     - ``dfflibmap``, from the ``latch`` group
   * - sdfxtp_1
     - 1
     - placed by name in the RTL, because Yosys does not infer scan

``ustrip gating-check`` then reads the mapped netlist and our library in OpenSTA (``tcl/gating.tcl``)
and reports the setup and hold check that OpenSTA infers at the GATE pin of every dlclkp_2. OpenSTA 3.1
has no clock-gating report of its own, and ``report_check_types -clock_gating_setup`` covers only the
gating checks it infers on ordinary gates, so the script runs ``report_checks`` to each GATE pin. The
step fails on a warning, on a report line it can't read, and on a gate without exactly one setup and
one hold check. Slack is printed and not judged.

Test wires (not built yet)
--------------------------

The signal net of a wire layout is split at the placed cells. Only the kit cell's own shapes are folded
into its pin node, because the cell netlist already holds their capacitance. Routing and vias that we
add over a cell keep their R and C. One short net checks this: its folded wire capacitance must equal
the full extraction less the extraction of the cells alone (row 14 of the design review).
