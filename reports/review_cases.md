# Constraint cases on the extracted cells

Three cases were raised against the constraint plan that nobody had simulated: a runt GCLK pulse from the clock gate, the latch setup near metastability, and removal on a flop with asynchronous reset. We simulated each one directly on the extracted cells to see whether the physics behind the plan's definitions holds. The constraint code does not exist yet, so none of this exercises USTRIP itself.

## Test conditions

Every deck uses the same conditions.

| Item | Value |
|---|---|
| Netlists | cells extracted from the sky130_fd_sc_hd layouts, capacitance only |
| Models | sky130 combined library, section `tt` |
| Temperature | 25 C |
| Supply | VPWR and VPB at 1.8 V, VGND and VNB at 0 |
| Input edges | straight PWL ramps, 100 ps from 0 to 100 % |
| Offsets | measured between the 50 % points of the two input edges |
| Output load | 5 fF on the cell output |
| Simulator | ngspice-45 in batch mode, one thread, 1 ps maximum step, gmin 1e-15 |

The decks are in `tests/cases/review/`. They include the netlists from `build/extracted/` by a path relative to their own folder, so `ustrip extract-cells` must have run. Each deck loops over a fixed list of offsets and prints `name = value` lines. Run one with `ngspice -b tests/cases/review/removal.sp`. When an output never crosses 50 %, the crossing prints as 0 and ngspice logs a measure error for it, which is expected.

Peaks and final values are given as a fraction of VDD. Crossing times are given from the 50 % point of the clock edge.

| Case | Cell | Deck | Result |
|---|---|---|---|
| GCLK runt, GATE rising after CLK | sky130_fd_sc_hd__dlclkp_2 | `gclk_runt.sp` | not real |
| GCLK runt, GATE falling before CLK | sky130_fd_sc_hd__dlclkp_2 | `gclk_runt.sp` | real |
| Latch setup near metastability | sky130_fd_sc_hd__dlxtp_1 | `latch_setup.sp` | real |
| Removal by the plan's wording | sky130_fd_sc_hd__dfrtp_4 | `removal.sp` | real |

## Clock gate runt

In `gclk_runt.sp` two dlclkp_2 instances share one clock. CLK rises at 1 ns and falls at 3 ns. On the hold side GATE starts low and rises at 1 ns + d. On the setup side GATE starts high and falls at 1 ns − d. The GCLK peak is taken over the CLK high phase (0.95 ns to 2.95 ns) and the end value at 2.95 ns. The sweep runs d from −100 ps to +200 ps in 10 ps steps, with finer points around the two transitions (down to 5 fs on the hold side and 10 fs on the setup side).

On the hold side GCLK never runts. GATE rising 57.93 ps or more ahead of CLK is captured and gives a full pulse that ends high, pushed out to 711 ps after CLK near the boundary. From d = −57.925 ps onwards the latch blocks it and GCLK stays at 1 mV. Under the plan's rule the GATE hold time is −57.9 ps, and no runt argues against it.

| d (ps) | GCLK peak | GCLK at end | GCLK 50 % after CLK (ps) |
|---|---|---|---|
| −100 | 1.00 | high | 193 |
| −60 | 1.00 | high | 329 |
| −58 | 1.00 | high | 530 |
| −57.93 | 1.00 | high | 711 |
| −57.925 | 0.0006 | low | none |
| −57.9 to +200 | 0.0006 | low | none |

The setup side is where the runt appears. The latch has already decided 0 when CLK rises, but its output is still falling into the GCLK NAND, so GCLK starts a pulse and is pulled back down. From d = 141.72 ps to 153 ps GCLK ends low while its peak is between 75 % and 12 % of VDD, and up to 143 ps the runt crosses 50 %. The plan's rule would place the GATE setup at 141.72 ps. Keeping the peak below 10 % of VDD needs 154 ps.

| d (ps) | GCLK peak | GCLK at end | GCLK 50 % after CLK (ps) |
|---|---|---|---|
| −100 | 1.00 | high | 150 |
| 140 | 1.00 | high | 193 |
| 141.71 | 1.00 | high | 207 |
| 141.72 | 0.75 | low | 207 |
| 142 | 0.67 | low | 210 |
| 143 | 0.53 | low | 229 |
| 144 | 0.45 | low | none |
| 148 | 0.26 | low | none |
| 150 | 0.19 | low | none |
| 153 | 0.12 | low | none |
| 154 | 0.099 | low | none |
| 160 | 0.030 | low | none |
| 200 | 0.003 | low | none |

The case as raised (GATE rising just after CLK) is not real. Its mirror (GATE falling just before CLK) is real, with an 11 ps window of runt pulses that the settle-only rule accepts.

## Latch setup

In `latch_setup.sp` GATE is high and D low from the start, so Q is 0. D rises at 0.5 ns and GATE falls s later. Q is judged 5 ns after GATE falls. The D-to-Q delay runs from D at 50 % to Q at 50 %. The sweep takes s = 5 ns as the reference and then steps from 500 ps down to 0, with points down to 1 fs near the failure.

| s (ps) | D-to-Q (ps) | Ratio to reference | Q at end |
|---|---|---|---|
| 5000 | 364.4 | 1.000 | high |
| 300 | 364.4 | 1.000 | high |
| 250 | 362.6 | 0.995 | high |
| 220 | 369.3 | 1.013 | high |
| 210 | 385.6 | 1.058 | high |
| 206 | 399.9 | 1.097 | high |
| 205 | 404.4 | 1.110 | high |
| 200 | 434.7 | 1.193 | high |
| 195 | 508.9 | 1.397 | high |
| 193.5 | 724.2 | 1.987 | high |
| 193.485 | 775.0 | 2.127 | high |
| 193.477 | 900.2 | 2.470 | high |
| 193.476 | none (peak 0.36) | | low |
| 193.4 | none (peak 0.17) | | low |
| 190 | none (peak 0.02) | | low |

The plan's latch setup, the smallest s at which Q still settles to 1, is 193.477 ps, and there the D-to-Q delay is 900.2 ps, 2.5 times the normal 364.4 ps. The proposed rule (delay within 10 % of the reference) gives 206 ps on a 1 ps grid. The two limits differ by 12.5 ps. Note that the delay at the plan's limit depends on how finely the search resolves it. It is 775 ps at 9 fs above the last failing point and 900 ps at 1 fs above it, and it has no upper bound. Just below the failure Q also shows runts of up to 36 % of VDD that end low. The case is real.

## Removal

In `removal.sp` two dfrtp_4 instances share CLK, which rises once at 1.5 ns and stays high, with D held at 1. The run stops at 4 ns. For the removal instance RESET_B starts low and is released at 1.5 ns + r. For the assertion instance RESET_B is pulsed low over the first 400 ps so that Q starts at 0, and then falls at 1.5 ns + r. The sweep covers r from −300 ps to +300 ps in 50 ps steps with 1 ps steps near the release limit, and continues to +600 ps because the assertion instance only shows Q activity beyond 300 ps.

The release behaves as a removal check should. Q rises for every r up to 298 ps and stays at about 2 mV from 299 ps on. Once CLK is high, the master latch is cleared only through its clocked feedback, and that takes about 300 ps. Near the limit the clock-to-Q pushes out from 408 ps to 865 ps, but no runt appears on a 1 ps grid. The removal limit is 299 ps.

| r (ps) | Q peak | Q 50 % after CLK (ps) |
|---|---|---|
| −300 | 1.00 | 408.0 |
| 0 | 1.00 | 412.0 |
| 150 | 1.00 | 408.5 |
| 200 | 1.00 | 435.5 |
| 250 | 1.00 | 486.1 |
| 290 | 1.00 | 594.2 |
| 298 | 1.00 | 864.8 |
| 299 | 0.0013 | none |
| 300 to 600 | 0.0011 or less | none |

Read literally, the plan's definition uses the opposite edge, a falling RESET_B, and asks for the offset at which Q still settles to the captured 1. No r does this, because Q ends at 0 in every run. If only the first Q crossing is looked at, the picture is misleading. Up to 300 ps the reset wins and Q stays below 0.4 % of VDD. From 350 ps to 370 ps Q runts to between 14 % and 41 %. From 380 ps on Q crosses 50 % with what looks like a normal clock-to-Q (426 ps at 380, then 408 ps from 450 on), and reset pulls it back down 60 ps to 500 ps later.

| r (ps) | Q peak | Q at end | First Q rise after CLK (ps) | Q fall after CLK (ps) |
|---|---|---|---|---|
| −300 to 300 | 0.004 or less | low | none | none |
| 350 | 0.14 | low | none | none |
| 370 | 0.41 | low | none | none |
| 380 | 0.57 | low | 426.2 | 485.7 |
| 390 | 0.74 | low | 414.3 | 526.5 |
| 400 | 0.89 | low | 409.6 | 559.5 |
| 450 | 1.02 | low | 407.9 | 679.6 |
| 600 | 1.02 | low | 407.9 | 908.8 |

A search following the plan's wording therefore either finds no limit, or, with a first-crossing check, returns about 380 ps. That number is the race between reset assertion and clock-to-Q, not the 299 ps removal. The case is real.

## What was run

The three decks above were run in their final form, at tt, 25 C and 1.8 V, with one input ramp (100 ps) and one load (5 fF). Their CPU times were 55 s for `gclk_runt.sp`, 25 s for `latch_setup.sp` and 57 s for `removal.sp`, model loading included. The offset lists were chosen from scratch sweeps of the same decks, first at gmin 1e-12 and then at 1e-15. No other corner, ramp or load was simulated, and the decks contain no bisection, so every limit above is given at the finest step in its offset list.

The metastable boundaries moved by 0.6 ps to 0.9 ps between gmin 1e-12 and 1e-15 (the latch failure went from 192.90 ps to 193.48 ps), while the removal limit did not move. Offsets quoted to femtoseconds locate the boundary for these decks only and carry no meaning as timing figures. The comparisons between rules are not affected.

The settle windows are fixed by the decks: 2 ns of CLK high for the clock gate, 5 ns after GATE falls for the latch and 2.5 ns after CLK for the flop.

## Against the written limits

`ustrip review-cases --corner tt` now runs the clock-gate and latch circuits of these decks (from templates in `decks/`, with the same offset lists) and judges every swept offset that the written limit of `lib/tt/ustrip_tt.lib` accepts. The limits are read at the table slew of a 100 ps ramp, 60 ps on both pins. These figures are from its run on the committed library before it was committed.

| Case | Written limit | Result |
|---|---|---|
| GCLK runt, GATE falling before CLK (setup) | 156.72 ps | passes: the largest GCLK peak at or above the limit is 3.0 % of VDD, and GCLK stays below 10 % from 154 ps up |
| GCLK runt, GATE rising after CLK (hold) | −61.98 ps | misses: at −60 to −57.93 ps GCLK still makes a full pulse, and the gate holds from −57.925 ps up |
| Latch setup | 202.89 ps | misses: at 205 ps D to Q is 404.40 ps, 11.0 % over its 364.40 ps reference, and the rule holds from 206 ps up |

The hold side misses between grid points: at the grid slews the written table is within 0.5 ps of the limit found with these circuits, and the three-slew axis of the check tables does not follow the curve at 60 ps. The latch misses mostly by its load, because the characterisation judges at 2 fF and these decks carry 5 fF. Both stand in `signoff/pending` as listed misses, which the command prints and does not fail on.
