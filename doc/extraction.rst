Test wires and their extraction
===============================

USTRIP times a cell driving a resistive net, so it needs nets whose R and C we know. We draw them
ourselves as small layouts, extract each with Magic into an RC network from the driver pin to every
sink pin, and check Magic against klayout-pex (kpex) on the same GDS and against hand values from the
kit's own extraction rules. The reduction, Ceff and the solver will read these networks.

``ustrip wires`` runs the whole set: it draws each case, extracts it with Magic twice (with the wire,
and with its cells alone), extracts the GDS with kpex, compares the two, makes the hand checks, and
writes ``reports/extraction.md`` with two histograms. Every run folder is ``build/wires/CASE/``.

The cases
---------

``tests/cases/wires.toml`` holds the cases. The straight wires are every layer (met1, met2, met3) at
minimum and twice minimum width, 20, 100, 500 and 2000 um long, open and shielded, clkinv_2 driving
clkinv_2 as between the stages of a ring: 48 nets. A shielded wire has a grounded wire of minimum
width at minimum spacing on both sides along its whole length. The trees have a met3 trunk with met2
branches of 10 um down to each sink, spread evenly along the trunk with the last at its end.

.. list-table::
   :header-rows: 1

   * - Tree
     - Driver
     - Sinks
     - Trunk
     - Shielded
   * - ``cg_trunk_16``
     - dlclkp_2 GCLK
     - 16 dfrtp_4 CLK
     - 1000 um
     - yes
   * - ``clk_tree_4``, ``clk_tree_8``, ``clk_tree_16``
     - clkbuf_4 X
     - 4, 8 and 16 clkbuf_4 A
     - 100, 500 and 2000 um
     - only the 16-sink tree
   * - ``ring_fan_4``, ``ring_fan_8``
     - clkinv_2 Y
     - 4 and 8 clkinv_2 A
     - 100 and 500 um
     - only the 8-sink tree

Widths, spacings, contact sizes and metal surrounds are read from the DRC section of the kit's Magic
technology file (``sky130A.tech``), never typed in.

Layout
------

The driver cell sits at the origin and the trunk runs right from its pin. Each pin is reached through
a via stack standing on one of the pin's li1 landing squares in the kit's layout (the square nearest
the cell's middle height). Each contact of the stack is drawn at its minimum size, with a square pad
on every metal that it meets, as wide as the largest surround any rule asks for (0.32 um on met1,
0.37 um on met2, 0.33 um on met3). A straight wire ends in a receiver whose pin lands at the far end
of the trunk. In a tree each receiver hangs below the trunk on its branch, and the writer fails a tree
whose cells would overlap each other or the trunk.

Shields are joined at the driver end by a bar of the same layer, which runs down to the driver's
VGND rail and drops onto it through a via stack, so that the shields belong to a net with device
terminals. A shield runs at minimum spacing from the wire. Where the pad of a via stack on the wire is
wider than the wire, the shield steps out around it to keep the same spacing to the pad. Over the pad
and one spacing on either side the shield runs at the pad's half width plus the spacing from the
wire's centre line, and a post as wide as the shield joins the two heights at each end of the step,
because the two runs alone would overlap by less than the minimum width. Steps that would leave less
than the spacing of straight shield between their posts are merged into one. The stacks at the ends of
a straight wire and at every junction of a shielded tree get these steps.

.. list-table:: Inner edge of the shield from the wire's centre line (um)
   :header-rows: 1

   * - Wire
     - Along the wire
     - Beside a pad
     - Gap to the pad without the step
   * - met1, 0.14 and 0.28
     - 0.21 and 0.28
     - 0.30
     - 0.05 and 0.12
   * - met2, 0.14 and 0.28
     - 0.21 and 0.28
     - 0.325
     - 0.025 and 0.095
   * - met3, 0.30
     - 0.45
     - 0.465
     - 0.285
   * - met3, 0.60
     - 0.60
     - no step
     -

On met2 and met3 the tie stack's pad is wider than the bar. For a 0.60 um met3 wire the lower shield
passes only 0.125 um above that pad, which Magic counts as a met3 spacing error inside the shield net,
so the writer fills the gap between them. The writer measures the least distance between the shapes of
the net and those of its shields on every metal and fails the case when it is under the layer's
spacing.

Design rule check
-----------------

Magic's DRC runs on every case in the same Magic run as its extraction, on the flattened layout with
its cells and before any label is changed. The style is the one that the kit's magicrc leaves loaded,
``drc(fast)``, with Euclidean distances. The script writes the style, Magic's count of error tiles
(``drc count total``) and every error area by rule text (``drc listall why``) to ``CASE.drc``, and
``ustrip wires`` fails the case on any error, giving the rule and the first area in um. A report in
another style, a count that disagrees with the list of areas, or a missing or garbled report fails the
case too. In our runs every case is clean.

Note that ``drc(full)`` adds latch-up and tap rules (LU.2, LU.3 and nwell.4), which every placed cell
fails because no tap cell stands beside it. In that style the cells alone and the whole case give the
same errors, so the wires and shields add none.

Magic extraction
----------------

``magic/extract_wire.tcl`` loads the case, flattens it under its own name, writes the GDS that kpex
reads, and extracts it with capacitance, coupling and resistance (``extresist all``, ``cthresh 0``,
``rthresh 0``). Three findings of our runs with Magic 8.3.629 shape the flow.

The kit cells' pin labels give the signal net several names (``d0.Y``, ``r0.A`` and the like).
extresist keeps a node for each labelled point, but ``ext2spice`` then merges every name of the net
into one SPICE node, so the driver's pin and the receiver's pin become the same node and the wire is
shorted. The script therefore erases every label after the GDS is written and puts one label of ours
(``p_d0``, ``p_r0`` ...) on li1 at the edge of each pin's mcon, and we read Magic's own resistance
file (``CASE.res.ext``), in which each node keeps its name and its place, rather than the SPICE deck.

extresist merges away every node that joins only two resistors, so the li1 node under a receiver's
mcon disappears into one resistor that holds both our mcon and some of the cell's li1. With
``extresist simplify off`` and the label at the mcon the node stays. Magic 8.3.629's extresist has no
``mindelay`` option (``extresist help`` lists none), so there is no minimum delay to keep at zero.

extresist leaves the net's substrate capacitance on the net's own node and spreads only the coupling
capacitance over its nodes, by area and on li1 and metal alike, while the SPICE deck writes the
coupling capacitance a second time. We take the capacitance from Magic's C extraction instead (the
``.ext`` file: the node's capacitance and every coupling capacitance to another net, all taken as
grounded).

The fold
--------

The cell netlists that our reference simulations use already hold the capacitance of the cells' own
shapes, so the network must hold only what the wire adds. Each placed cell is folded into one pin
node: starting from the cell's device terminals and its label, everything reached without passing the
node at the pin's landing belongs to the cell. The landing node, which is li1 under our mcon, becomes
the pin node. Everything else stays, so the via stack and any routing over a cell keep their R. The
wire's capacitance is the net's capacitance less that of the same cells extracted alone, and it is
spread over the kept nodes in proportion to the capacitance that extresist gives each of them. A
network with a resistive loop, a node with no path to the driver pin, a cell with no node at its
landing, or two cells that reach each other is an error naming the net.

The fold check holds, on every net, the folded network's capacitance to the full extraction less the
cells alone, and each folded pin-to-pin resistance to the resistance between the landings before the
fold. The capacitance holds by construction, so this part catches a node that the fold loses. For the
20 um nets the run also prints what extresist's node shares alone would give the wire, which is why
they are not used for the total (see the results).

Comparison with kpex
--------------------

kpex 0.4.2 runs in its own venv under ``build/kpex-venv`` (``kpex/requirements.txt``) with the 2.5D
engine in RC mode on the GDS that Magic wrote. For every net we compare the total capacitance of the
signal net and the resistance from the driver's landing to each sink's landing, without folding, so
both extractors see the same shapes.

kpex 0.4.2 writes each net's capacitors between whole nets and its resistor network apart from the
devices, with node names that carry a layer index rather than a layer name (``d0.Y|r0.A.$16.22``).
The net's capacitance is therefore the sum of the capacitors with one end on the net. The layer and
the place of every node come from the report database that kpex writes beside the netlist
(``CELL_k25d_pex_report.rdb.gz``), and the landing is the one li1 node with a contact up to met1 whose
place holds the point of our via stack, as in Magic. Nodes joined by a zero-ohm resistor are merged
first. A node missing from the report, a landing with no such li1 node or with two, and two instances
on one node are errors naming the net. The specification's bounds are R within 5 % and
C within 15 % on every net, with kpex as the reference. A net that misses stays in the histograms and
stands in ``signoff/pending`` as ``extraction-r:NET`` or ``extraction-c:NET`` with its measured error,
and ``ustrip wires`` fails when a miss is not listed or a listed net meets its bound.

Hand checks
-----------

One straight wire a layer, 500 um at minimum width, open and shielded, is held to closed forms from
the extraction section of ``sky130A.tech`` (style ``ngspice()``, the nominal one).

.. list-table::
   :header-rows: 1

   * - Figure
     - Closed form
     - Bound
   * - R, landing to landing
     - Rs L / W plus the two via stacks, each contact at its per-cut value over Magic's cut count
     - 2 %
   * - C, open
     - Ca W L + Cf 2 (L + W)
     - 5 %
   * - C, shielded
     - Ca W L + Cf 2 W + 2 L (Cf 0.6366 atan(0.02 Ca s) + Cs / (s + s0))
     - 5 %

The extracted C is the wire's own (the net less the cells alone). Pads, via stacks and the cells'
shapes under the wire ends add 0.2 to 0.7 % at 500 um (the hand checks in ``reports/extraction.md``),
so the bounds stay well inside a factor of 2. The shielded form takes the part of the side fringe that
still reaches the substrate past a shield, with two constants read in Magic's source (release 8.3.643).
A study of straight met1 wires at 0.14 and 0.5 um spacing, drawn and extracted outside the repository
while the hand checks were written and not repeated since, agreed with it within 0.1 %. A shielded wire whose C lies nearer the value with half the sidewall coefficient
is named as such and fails; a later Magic release was reported to halve that term on another kit.

Results
-------

These figures come from the run named in ``reports/extraction.md`` (``ustrip wires --report reports``
at e0a84ea on 8 workers), with kpex 0.4.2 and the layouts that pass DRC.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - DRC and Magic
     - every one of the 54 layouts clean in ``drc(fast)``, extracted and folded, no crash
   * - R against kpex
     - every sink within the 5 % bound; worst clk_tree_4 at +4.33 % (48.96 against 46.93 ohm), whose
       clkbuf_4 pins keep about 2 ohm of li1 (see the design review); every straight wire within 0.01 %
   * - C against kpex
     - every net within the 15 % bound; worst ``m1_min_20_open`` at -11.22 % (3.351 against 3.774 fF).
       The 20 um nets, where the cells weigh most, read -6.2 % to -11.2 %, the trees -1.5 % to -8.5 %,
       and every straight wire of 500 um and more lies within 1.1 %
   * - hand checks, Magic
     - R within 0.04 % and C within 0.7 % on the six 500 um wires
   * - hand checks, kpex
     - C within 1.7 % of the hand value with the full sidewall coefficient (kpex's net less Magic's
       cells alone, shown and not judged)
   * - fold
     - exact on every net; extresist's node shares alone would give the 20 um wires -26 % to +45 %
   * - time
     - 214.6 s on 8 cores (Magic and DRC 10.3 s, kpex 203.7 s, of which cg_trunk_16 alone 201.7 s);
       355.6 s on 2 cores in a run of ``ustrip wires`` at dc34eb2 (Magic and DRC 38.1 s, kpex 317.0 s)

kpex is pinned at 0.4.2 because its sidewall coupling must read the kit's coefficient as Magic
8.3.629 does. Magic gives a pair of facing edges Cs L / (s + s0) in all: two parallel met1 wires
100 um long at 0.14 um come out at 11.28 fF in the ``.ext``, which is 44 aF/um times 100 um over
0.39 um. kpex counts the coupling from both edges of a pair. In 0.4.2 its sidewall extractor
(``emit_sidewall`` in ``rcx25/c/sidewall_and_fringe_extractor.py``) divides each edge's share by 2,
so the pair gets the whole coefficient. From 0.4.4 on it divides by 2 a second time and requires
Magic 8.3.679 or later (``MAGIC_SIDEWALL_DEFINITION`` in ``tool_version_constraints.py``), which
redefined the tech file value, so with 0.4.4 to 0.6.12 every shielded net missed the C bound by
+60 % to +94 %. No release has an option to choose the definition.

Note that 0.4.2 also counts the fringe of a gate's poly to the substrate, which later releases leave
to the transistor model. On ``m1_min_20_open`` the poly of the net has 0.68 fF to the substrate in
0.4.2's report and 0.33 fF in 0.6.12's netlist, so the 20 um nets, where the cells weigh most, read
-6 % to -11 %.
