# USTRIP

USTRIP predicts the delay and slew of a sky130 standard cell driving a resistive net, and writes the
result as Liberty, SPEF and SDF for OpenSTA and Yosys. Lumped-capacitance timing hides resistive
shielding on long nets, such as the trunk of a clock-gated register bank or the wires of a ring
oscillator, and USTRIP is meant to put a defensible number on it. Every figure comes from our own
ngspice runs on cell netlists that we extract from the kit's layouts.

This release characterises eight cells at tt (1.80 V, 25 C) from their truth tables into
`lib/tt/ustrip_tt.lib`: the clock inverter `sky130_fd_sc_hd__clkinv_2`, the reset flip-flop
`sky130_fd_sc_hd__dfrtp_4`, the scan flip-flop `sky130_fd_sc_hd__sdfxtp_1`, the enable flip-flop
`sky130_fd_sc_hd__edfxtp_1`, the latch `sky130_fd_sc_hd__dlxtp_1` and the integrated clock gate
`sky130_fd_sc_hd__dlclkp_2`, each with its setup, hold, recovery, removal and pulse-width checks as the
cell has them, and `sky130_fd_sc_hd__nand2_1` and `sky130_fd_sc_hd__clkbuf_4`, which Yosys's ABC needs
to map a design. Yosys maps two designs onto that library, one of them a clock-gated register bank with
an enable flop, a latch and a scan flop, and OpenSTA reports the clock-gating check it infers on the
clock gate. OpenSTA's register-to-register path of the first design is held to ngspice within 10 %.
The ss and ff corners and the interconnect half (RC extraction, reduction, effective capacitance, the
transient solver and the SPEF and SDF writers) are not built yet; `signoff/pending` lists each of them.

## Commands

On a fresh machine of the project's kind, two commands set everything up and run.

| command | what it does |
|---|---|
| `scripts/main` | checks the tools, builds, extracts the cells with Magic, characterises every cell file at tt into `build/lib/tt/ustrip_tt.lib`, runs the hand checks of pin capacitance, energy, leakage and checks, maps both test designs with Yosys, reports the clock-gating check, holds the timed path to ngspice, and runs the sign-off |
| `scripts/test` | the tests as CI runs them (`.ci/run` calls it): unit tests, extraction, the CI sample below, the hand checks, the review cases, the design mappings, the clock-gating check and the timed path, the pending-list check and the sign-off, with the time of each step |
| `ustrip characterize --corner tt --sample signoff/sample.toml` | the CI sample: characterises every table of clkinv_2, the CLK to Q, D setup and D hold tables of dfrtp_4, the GATE setup of dlclkp_2 and the D setup of dlxtp_1 afresh, reads every other table from `lib/tt/ustrip_tt.lib`, and writes the merged library to `build/lib/tt/ustrip_tt.lib` |
| `ustrip review-cases --corner tt` | runs the clock-gate runt and latch setup cases of the review against the written limits; a case that stands in `signoff/pending` is printed as a listed miss |

The committed `lib/tt/ustrip_tt.lib` is the output of `scripts/main`, a full run that took 3657 CPU s
(788 s on 8 cores, `reports/characterize.md`), which CI can't afford. Copy `build/lib/tt/ustrip_tt.lib` over it after a full run that changes it. The
merged library of the CI sample holds the cells of the committed one in the same order, so it differs
from it only where a fresh table does, and the sign-off holds the committed file to it. A cell that
has a cell file but is missing from the committed library, or an arc of the sample that the cell file
lacks, fails the sample run.

## Results

These figures come from `bash .ci/run` on a clean clone of the commit that added the library, on 8
cores (596 s in all), and from the full run named in the library's header. The same script on a later
commit took 558 s on 8 cores and 991 s held to two cores with `taskset`.

| figure | result |
|---|---|
| sign-off | SIGNOFF OPEN: lock, rebuilt, logic, arcs (81 of 81 items), reference and faults (2 of 2) pass, and liberty is open only on the cells and corners listed in `signoff/pending` |
| median error against the kit's tables | 6.3 % (the specification's bound is 10 %); constraints 7.5 %, which the sign-off reports and does not judge |
| timed path of `lfsr7` | data arrival at the capture D pin 661.92 ps in OpenSTA against 655.90 ps in ngspice, +0.92 % (bound 10 %) |
| one-point checks of dfrtp_4 | all 9 kinds and edges pass 5 ps or 5 % inside the written limit and fail the same distance outside |
| hand checks | pin capacitance within 0.2 %, internal energy within 1.2 % and leakage within 4.7 % of their second simulations (bounds 3 %, 10 % and 10 %) |
| CPU time of the full run | 3657 s, of which dfrtp_4 2794 s against a target of 180 s a cell (`reports/characterize.md`) |

## Tools

USTRIP uses the tools installed with the machine and calls them as programs: ngspice 45, Magic 8.3,
OpenSTA, Yosys, Rust (cargo) and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

The project also needs `signoff`, the sign-off command of this machine. `signoff run signoff/ustrip.toml`
re-simulates every cell of the written library and judges it. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
and that is the state of this release.

## Layout

| path | contents |
|---|---|
| `src/` | the crate `ustrip`, a library and the command line |
| `cells/` | one TOML a cell: pins, functions and the truth-table rows of each arc |
| `decks/` | SPICE deck templates with `{name}` fields |
| `magic/` | the Magic script that extracts a kit cell, capacitance only |
| `tcl/` | the Yosys script that maps the test design and the OpenSTA script that times it |
| `tests/cases/` | inputs we write: test cells, the register design, the review decks and the step study |
| `tests/faults/` | planted faults that the sign-off applies to a copy, each saying so in its first lines |
| `signoff/` | sign-off configuration, the locked limits, the pending list and the CI sample |
| `lib/tt/` | the committed Liberty |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | design notes and the design review |
