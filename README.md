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
On the interconnect side, 54 test wires on met1 to met3 (48 straight wires and 6 trees) are drawn
with the kit cells placed at their ends, checked by Magic's DRC, extracted by Magic into RC networks
from the driver pin to every sink pin, and compared with klayout-pex on the same layouts
(`doc/extraction.rst`). Each network is split into sections along its drawn wire, reduced to Elmore
delays, three admittance moments and a pi model, and driven by our own transient solver, which is held
to ngspice on every net (`doc/reduction.rst`). Each driver arc is modelled as a Thevenin ramp behind
a resistance at its effective capacitance (`doc/ceff.rst`), and the stage benches hold the driver-pin
and far-end figures to ngspice with the transistor driver, the full RC network and the receiver cells.
The stages are written as SPEF, SDF and Verilog, which OpenSTA reads back in CI, and OpenSTA times the
same stages with the kit's Liberty, lumped and with our SPEF, against the same ngspice references
(`doc/writers.rst`, `reports/peer_timing.md`). The ss and ff corners, the ring and clock-gate path
benches, crosstalk and the current-source driver are not built yet; `signoff/pending` lists each of
them.

## Commands

On a fresh machine of the project's kind, two commands set everything up and run.

| command | what it does |
|---|---|
| `scripts/main` | checks the tools, builds, extracts the cells with Magic, characterises every cell file at tt into `build/lib/tt/ustrip_tt.lib`, runs the hand checks of pin capacitance, energy, leakage and checks, maps both test designs with Yosys, reports the clock-gating check, holds the timed path to ngspice, extracts the test wires into `reports/extraction.md`, makes the net hand checks, holds the solver to ngspice into `reports/reduction.md`, runs the full set of stages into `reports/stage.md`, reads the sample's SPEF and SDF back into `reports/read_back.md`, times the full set in OpenSTA into `reports/peer_timing.md`, and runs the sign-off |
| `scripts/test` | the tests as CI runs them (`.ci/run` calls it): unit tests, extraction, the CI sample below, the hand checks, the review cases, the design mappings, the clock-gating check and the timed path, the test wires, the net hand checks, the solver bench, the SPEF and SDF read-back, the pending-list check and the sign-off (which runs the stage sample and the planted faults), with the time of each step |
| `ustrip characterize --corner tt --sample signoff/sample.toml` | the CI sample: characterises every table of clkinv_2, the CLK to Q and D hold tables of dfrtp_4 and the GATE setup of dlclkp_2 afresh, check tables refined between grid points as the check runs do, reads every other table from `lib/tt/ustrip_tt.lib`, and writes the merged library to `build/lib/tt/ustrip_tt.lib` |
| `ustrip review-cases --corner tt` | runs the clock-gate runt and latch setup cases of the review against the written limits; a case that stands in `signoff/pending` is printed as a listed miss |
| `ustrip wires` | draws every case of `tests/cases/wires.toml`, checks it with Magic's DRC, extracts it with Magic (with the wire and with its cells alone) and with kpex, folds the cells into their pin nodes, compares R and C against kpex, makes the hand checks, and writes the report with its histograms into `build/wires/report` (`--report reports` for the committed one); a net that misses must stand in `signoff/pending`. It writes each net's distributed network to `build/wires/CASE/network.rc` |
| `ustrip hand-check --net` | the closed forms of the Elmore delay, the moments and pi and the solver, the solver with a receiver that changes capacitance at its threshold against ngspice, the SPEF and SDF of a made-up net of three nodes read back by OpenSTA, and the pi of every 500 and 2000 um straight wire against a line behind its contact stack, on the networks of the last `ustrip wires` |
| `ustrip solver-bench` | holds our solver to ngspice on every net of the last `ustrip wires`, both edges and five drivers, and prints `solver = FIGURE`, which fails above 1 (`--report reports` writes `reports/reduction.md`) |
| `ustrip solver-speed` | times the solver on RC ladders of 10 to 10,000 nodes |
| `ustrip stage-bench` | drives every net of the CI sample in `tests/cases/stage.toml` with every driver arc that can drive it, in our model (Thevenin ramp, Ceff, our solver) and in ngspice with the transistor driver, the full RC network and the receiver cells, and prints `stage = FIGURE` and `driver_pin = FIGURE`; stages listed as `miss:stage:` in `signoff/pending` are printed and left out of both figures. `--full` takes every arc on every net at two input slews, `--report reports` writes `reports/stage.md` |
| `ustrip read-back` | writes the Verilog, SPEF and SDF of the CI sample's stages into `build/read-back/tt`, reads them back in two OpenSTA sessions (our Liberty with the SDF, our Liberty with the SPEF) and prints `sdf_arrival = FIGURE` (the worst arrival difference over 0.1 ps) and `spef_wire = FIGURE` (OpenSTA's wire delays against our solver's over 25 % or 1 ps); either above 1 fails. `--full` takes the full set, `--report reports` writes `reports/read_back.md` |
| `ustrip peer-timing` | times the CI sample's stages in OpenSTA with the kit's Liberty (lumped, and with our SPEF under dmp_ceff_elmore and arnoldi) and with ours and our SPEF, and holds each, with our own model, to the stage bench's ngspice references (kept in `build/refs/stage`, simulated where missing); `--full` takes the full set, `--report reports` writes `reports/peer_timing.md`. CI does not run it: the sample's references cost 508 s on 2 cores, because the sign-off's stage bench keeps its own under another model header, and the report is not bounded; `scripts/main` runs the full set |

The committed `lib/tt/ustrip_tt.lib` is the output of `ustrip characterize --corner tt`, the full run
that `scripts/main` makes, which took 9099 CPU s (4540 s on 5 workers, `reports/characterize.md`) and
which CI can't afford. Copy `build/lib/tt/ustrip_tt.lib` over it after a full run that changes it. The
merged library of the CI sample holds the cells of the committed one in the same order, so it differs
from it only where a fresh table does, and the sign-off holds the committed file to it. A cell that
has a cell file but is missing from the committed library, or an arc of the sample that the cell file
lacks, fails the sample run. A sample cell with `from = PATH` reads its tables, or those it does not
characterise, from that library instead; so the libraries of runs made at once in separate trees are
merged by a run with no fresh table (`tests/cases/checks_merge.toml`).

## Results

The committed library comes from a chain of runs, each reading every table it does not characterise from
the library before. The full run at d816da3 (`reports/characterize.md`) made every table. Check runs then
refined the check tables, with axes of up to 17 slews at 9b70d8f and 9882209
(`reports/checks_dfrtp_4.md`, `reports/checks_gate_latch.md`) and of up to 33 at e328bb3 and 161d6fe
(`reports/checks_left_out.md`, `reports/checks_edfxtp_1.md`, `reports/checks_sdfxtp_1.md`). At last five
runs at 408641d, made at once in separate trees on the library of d0d582d, made every check table again
with the middles of wide intervals judged and axes that may go on to 65 slews (`doc/method.rst`, Checks):
dfrtp_4's D hold with dlclkp_2's GATE setup and hold (`reports/checks_gate_hold.md`), sdfxtp_1's SCE hold
(`reports/checks_sce_hold.md`), sdfxtp_1's other checks (`reports/checks_rerun_sdfxtp_1.md`), edfxtp_1's
(`reports/checks_rerun_edfxtp_1.md`), and the rest of dfrtp_4's, dlclkp_2's and dlxtp_1's
(`reports/checks_rerun_rest.md`). dfrtp_4's D hold was made again on the last one's library
(`reports/checks_merge_hold.md`; its sample was copied into that tree before it was committed, hence
"uncommitted changes" in the report), so that one library holds both of dfrtp_4's changed tables, and
`ustrip characterize --corner tt --sample tests/cases/checks_merge.toml` merged the libraries and
characterised nothing. These figures come from those runs, and from the hand checks, review cases and
sign-off run on the library before it was committed. CI repeats the hand checks, the review cases and the
sign-off on the CI sample's library.

| figure | result |
|---|---|
| sign-off | SIGNOFF OPEN in the CI run of this release; the closing note of the release gives the checks, and `signoff/pending` what stays open |
| median error against the kit's tables | 5.6 % (the specification's bound is 10 %); constraints 16 % in the CI run of 43970c8, which the sign-off reports and does not judge |
| timed path of `lfsr7` | data arrival at the capture D pin 661.93 ps in OpenSTA against 655.90 ps in ngspice, +0.92 % (bound 10 %) |
| `gated_bank` on our library | dlclkp_2, 4 dfrtp_4, edfxtp_1 and dlxtp_1 mapped by Yosys, sdfxtp_1 instantiated; OpenSTA infers one clock-gating setup and one hold check at the gate |
| refined check tables (the runs at 408641d) | all 43 check tables of dfrtp_4, dlclkp_2, dlxtp_1, edfxtp_1 and sdfxtp_1 are refined, with their middles judged, and within the specification's bound (5 % or 2 ps) at every judged point between grid points, of up to 14 by 9, 13 by 10 and 12 by 22 slews (69 to 701 searches a two-axis table); ten went on to the second level, and sdfxtp_1's SCE hold rise, left out before, to the third (12 by 22 slews, worst -0.98 of the bound). Against the library of d0d582d, dfrtp_4's D setup rise and D hold rise and dlclkp_2's GATE hold rise each gained 55.1 ps on the CLK axis, where a middle missed; the other 39 tables came out byte for byte as they were |
| one-point checks | every check kind and edge of the five sequential cells passes 5 ps or 5 % inside the written limit and fails the same distance outside |
| check points between grid slews (`tests/cases/check_points.toml`, `ustrip hand-check` in the CI run of 43970c8) | all 19 rows meet the bound on both sides: the issue's 16 (dfrtp_4 D hold fall at 800 by 122.5 ps reads 48.45 ps, -13.1 ps on the 3 by 3 table; sdfxtp_1 D hold fall -26.41 ps, -76.7 ps before), two of edfxtp_1, which missed on the 3 by 3 tables of 14e22fa, and dlclkp_2's GATE hold rise at 63.7 by 63.7 ps, which reads -58.27 ps where the 6 by 6 table of d0d582d read -62.31 ps and let a GCLK pulse through at the bound |
| review cases (`ustrip review-cases`, CI run of 43970c8) | the clock-gate runt passes on both sides: setup written 156.72 ps at the case's slews, GCLK below 10 % of VDD from 154 ps up; hold written -57.67 ps, GCLK below 10 % from -57.93 ps up (-61.98 ps written before). The latch setup at the case's 5 fF misses by a few ps and stands in `signoff/pending` |
| hand checks | pin capacitance, internal energy and leakage of all eight cells within their bounds of 3 %, 10 % and 10 % (leakage within -0.4 % to +1.9 %) |
| test wires, Magic against kpex 0.4.2 (`reports/extraction.md`) | 54 nets, every layout clean in Magic's DRC; R of every sink within 5 % (worst +4.33 %); C of every net within 15 % (worst -11.2 %, a 20 um open wire) |
| solver against ngspice (`reports/reduction.md`) | 0.080 of the specification's bound (1 % or 0.5 ps) over 2080 delay and slew figures of 54 nets, both edges and five drivers; signoff can't run this bench, so it stands in `signoff/pending` with a `tool:` reason and gates CI through our own step |
| pi of the distributed networks | every 500 and 2000 um straight wire within 0.27 % of its C of a line behind its contact stack; every net has a pi |
| wire hand checks | Magic's R within 0.04 % and C within 0.7 % of the kit's rules on six 500 um wires; the fold exact on every net |
| CPU time of the runs | the full run at d816da3 9099 s, every cell over the target of 180 s a cell, sdfxtp_1 2445 s and dfrtp_4 2739 s (`reports/characterize.md`); the refined checks of dfrtp_4 7555 s (`reports/checks_dfrtp_4.md`), of dlclkp_2, dlxtp_1 and dfrtp_4's D setup again 7522 s (`reports/checks_gate_latch.md`); then, in three runs at once on 8 cores, dfrtp_4's and dlclkp_2's four arcs again 8719 s (3295 s of wall time), edfxtp_1's checks 15607 s (4439 s) and sdfxtp_1's 24696 s (4725 s); then, in five runs at once at 408641d, dfrtp_4's D hold and dlclkp_2's GATE setup and hold 5261 s (1616 s), sdfxtp_1's SCE hold 9984 s (2347 s), sdfxtp_1's other checks 15670 s (8335 s), edfxtp_1's 15014 s (8293 s) and the rest of dfrtp_4's, dlclkp_2's and dlxtp_1's 8725 s (7122 s); the last three ran at nice 19, and a CI run went beside them for 36 minutes; dfrtp_4's D hold again 1951 s (420 s) |
| Ceff and the fitted ramp (`ustrip hand-check --net` at 68ede04) | Ceff of a pure capacitance and of a pi with no resistance exact, of a pi of 80 fF, 1.5 kohm and 390 fF within 2e-6 of the charge our solver delivers; the fitted ramp into 47 fF within 1.1e-5 of the table's delay and slew, both edges of clkinv_2 |
| stage and driver pin against ngspice, CI sample (`ustrip stage-bench`) | 130 stages of 11 arcs on 8 nets: 17 miss and stand in `signoff/pending` with their figures; the other 113 give `stage` 0.942 and `driver_pin` 0.901 of the specification's bound (5 % or 2 ps); the sign-off runs this bench and its three planted faults |
| SPEF and SDF read back by OpenSTA, CI sample (`ustrip read-back`, `reports/read_back.md`) | both sessions read with no warning; the SDF arrivals of 785 driver pins and sinks within 0.0009 ps of ours (`sdf_arrival` 0.009 of the 0.1 ps tolerance); OpenSTA's wire delays from our SPEF against our solver's at 593 sinks, `spef_wire` 0.733 of 25 % or 1 ps; the 62 sinks behind dlxtp_1 D to Q are not judged, as OpenSTA gives them no wire delay (`signoff/pending`); the kilo-ohm SPEF fault fails 498 of them |
| writers' hand check (`ustrip hand-check --net` at e0d6265) | a made-up net of three nodes read back by OpenSTA: its Elmore delay within 3.5e-8 of the closed form, its pi within 2.7e-9 of our reduction, and the SDF arrivals within 6e-6 ps of the written values |
| peer timing, full set (`reports/peer_timing.md`) | 1912 stages against the stage bench's ngspice references: on the 2000 um wires, OpenSTA with the kit's Liberty and a lumped load gives far-end delays from -22.0 % to +6.2 % (median -7.8 %), USTRIP from -1.3 % to +4.3 %; on `cg_trunk_16` -18.1 % to +9.9 % (median -4.1 %) against -0.1 % to +3.3 %. With the kit's tables held, the lumped load alone is early on every stage of the 2000 um wires, by 0.4 % to 19.3 % of the ngspice value |
| stage and driver pin, full set (`reports/stage.md`) | 2100 stages of 11 arcs on 54 nets at two input slews: 477 miss and stand in `signoff/pending` (far-end slew on the 2000 um shielded nets up to 4.13 times the bound, falling edges into short nets heavy with receiver pins up to 3.35 at the pin), and every arc misses somewhere; the other 1623 give 0.999 and 0.961 |

## Tools

USTRIP uses the tools installed with the machine and calls them as programs: ngspice 45, Magic 8.3,
OpenSTA, Yosys, Rust (cargo) and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

The peer extractor of the wire tests, klayout-pex (kpex) 0.4.2, is a Python package. It is the last
release whose sidewall coupling gives a pair of wires the kit's whole coefficient, as Magic 8.3.629
does (Test wires and their extraction, Results). `scripts/setup` installs it from
`kpex/requirements.txt` into `build/kpex-venv` with the machine's Python 3.12.1, and does so again
only when that file changes (about a minute). kpex runs its LVS step with the machine's `klayout`
program, and `ustrip wires` unpacks kpex's report with `gzip`.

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
| `magic/` | the Magic scripts that extract a kit cell, capacitance only, and check and extract a test wire layout with resistance |
| `kpex/` | the pinned requirements of the kpex venv |
| `tcl/` | the Yosys script that maps the test design, the OpenSTA scripts that time it and check its clock gate, and the OpenSTA sessions of the read-back, the peer timing and the writers' hand check |
| `tests/fixtures/` | files from elsewhere: the distributed network of `m1_min_2000_shielded`, written by `ustrip wires` at the commit named in its first line |
| `tests/cases/` | inputs we write: test cells, the register design, the review decks, the step study, the wire cases and the small kpex netlists and reports of the reader's tests |
| `tests/faults/` | planted faults that the sign-off applies to a copy, each saying so in its first lines |
| `signoff/` | sign-off configuration, the locked limits, the pending list and the CI sample |
| `lib/tt/` | the committed Liberty |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | design notes (`method.rst`, `extraction.rst`, `reduction.rst`, `ceff.rst`, `writers.rst`) and the design review |
