# Extraction, Magic against kpex

Every test net is extracted by Magic and by kpex (2.5D, RC) from the same GDS. For each net we compare the total capacitance of the signal net and the resistance from the driver pin to each sink pin. The error is (Magic - kpex) / kpex, so kpex is the reference, and the R error of a net is that of its worst sink. The specification allows 5 % on R and 15 % on C for every net.

The figures below come from this run:

```text
ustrip wires on 54 cases of tests/cases/wires.toml, 8 workers, commit e0a84ea, 2026-12-20 13:46 UTC
```

## Results

54 nets with 104 sinks were compared. 0 nets miss the R bound and 0 nets miss the C bound. Every net past a bound is kept in the histograms and listed by name in the pending list.

| Figure | Bound (%) | Worst net | Worst error (%) | Nets past the bound |
| --- | --- | --- | --- | --- |
| R | 5 | clk_tree_4 (sink r0) | +4.33 | 0 |
| C | 15 | m1_min_20_open | -11.22 | 0 |

The R histogram counts one entry a sink and the C histogram one a net. The red lines mark the bounds.

![R error of every sink](extraction_r.svg)

![C error of every net](extraction_c.svg)

## Worst nets by R

| Net | Layer | Kind | Length (um) | Sink | Magic (ohm) | kpex (ohm) | Error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| clk_tree_4 | met3+met2 | open-tree | 100 | r0 | 48.96 | 46.93 | +4.33 |
| clk_tree_8 | met3+met2 | open-tree | 500 | r0 | 54.84 | 52.81 | +3.85 |
| clk_tree_16 | met3+met2 | shielded-tree | 2000 | r0 | 64.63 | 62.60 | +3.25 |
| ring_fan_4 | met3+met2 | open-tree | 100 | r0 | 47.06 | 46.93 | +0.27 |
| ring_fan_8 | met3+met2 | shielded-tree | 500 | r0 | 52.93 | 52.81 | +0.24 |
| cg_trunk_16 | met3+met2 | shielded-tree | 1000 | r0 | 52.93 | 52.81 | +0.24 |
| m3_min_500_open | met3 | open | 500 | r0 | 112.7 | 112.7 | +0.00 |
| m3_min_500_shielded | met3 | shielded | 500 | r0 | 112.7 | 112.7 | +0.00 |
| m2_min_100_shielded | met2 | shielded | 100 | r0 | 116.7 | 116.7 | -0.00 |
| m2_min_100_open | met2 | open | 100 | r0 | 116.7 | 116.7 | -0.00 |

## Worst nets by C

| Net | Layer | Kind | Length (um) | Magic (fF) | kpex (fF) | Error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| m1_min_20_open | met1 | open | 20 | 3.351 | 3.774 | -11.22 |
| m2_min_20_open | met2 | open | 20 | 3.332 | 3.751 | -11.15 |
| m1_2x_20_open | met1 | open | 20 | 3.413 | 3.836 | -11.04 |
| m2_2x_20_open | met2 | open | 20 | 3.372 | 3.790 | -11.03 |
| m3_min_20_open | met3 | open | 20 | 3.589 | 4.005 | -10.38 |
| m3_2x_20_open | met3 | open | 20 | 3.689 | 4.103 | -10.09 |
| ring_fan_4 | met3+met2 | open-tree | 100 | 16.54 | 18.07 | -8.46 |
| clk_tree_4 | met3+met2 | open-tree | 100 | 15.43 | 16.55 | -6.77 |
| m3_min_20_shielded | met3 | shielded | 20 | 6.373 | 6.825 | -6.62 |
| m3_2x_20_shielded | met3 | shielded | 20 | 6.469 | 6.919 | -6.51 |

## Nets past a bound

Every net is within both bounds.

## Hand checks

- m1_min_500_open: Magic R met1 500 um x 0.14 um open is 464.868 ohm against 465.029 ohm by hand, ratio 0.9997 (bound 2 %)
- m1_min_500_open: Magic C met1 500 um x 0.14 um open is 42.458 fF against 42.386 fF by hand, ratio 1.0017 (bound 5 %)
- m1_min_500_open: kpex C met1 500 um x 0.14 um open is 42.883 fF against 42.386 fF by hand, ratio 1.0117 (bound 5 %)
- m1_min_500_shielded: Magic R met1 500 um x 0.14 um shielded at 0.14 um is 464.868 ohm against 465.029 ohm by hand, ratio 0.9997 (bound 2 %)
- m1_min_500_shielded: Magic C met1 500 um x 0.14 um shielded at 0.14 um is 116.685 fF against 116.498 fF by hand, ratio 1.0016 (bound 5 %)
- m1_min_500_shielded: kpex C met1 500 um x 0.14 um shielded at 0.14 um is 117.450 fF against 116.498 fF by hand, ratio 1.0082 (bound 5 %)
- m2_min_500_open: Magic R met2 500 um x 0.14 um open is 473.823 ohm against 474.029 ohm by hand, ratio 0.9996 (bound 2 %)
- m2_min_500_open: Magic C met2 500 um x 0.14 um open is 39.186 fF against 38.996 fF by hand, ratio 1.0049 (bound 5 %)
- m2_min_500_open: kpex C met2 500 um x 0.14 um open is 39.606 fF against 38.996 fF by hand, ratio 1.0157 (bound 5 %)
- m2_min_500_shielded: Magic R met2 500 um x 0.14 um shielded at 0.14 um is 473.823 ohm against 474.029 ohm by hand, ratio 0.9996 (bound 2 %)
- m2_min_500_shielded: Magic C met2 500 um x 0.14 um shielded at 0.14 um is 116.354 fF against 116.049 fF by hand, ratio 1.0026 (bound 5 %)
- m2_min_500_shielded: kpex C met2 500 um x 0.14 um shielded at 0.14 um is 117.105 fF against 116.049 fF by hand, ratio 1.0091 (bound 5 %)
- m3_min_500_open: Magic R met3 500 um x 0.3 um open is 112.749 ohm against 112.753 ohm by hand, ratio 1.0000 (bound 2 %)
- m3_min_500_open: Magic C met3 500 um x 0.3 um open is 43.149 fF against 42.870 fF by hand, ratio 1.0065 (bound 5 %)
- m3_min_500_open: kpex C met3 500 um x 0.3 um open is 43.568 fF against 42.870 fF by hand, ratio 1.0163 (bound 5 %)
- m3_min_500_shielded: Magic R met3 500 um x 0.3 um shielded at 0.3 um is 112.749 ohm against 112.753 ohm by hand, ratio 1.0000 (bound 2 %)
- m3_min_500_shielded: Magic C met3 500 um x 0.3 um shielded at 0.3 um is 109.923 fF against 109.528 fF by hand, ratio 1.0036 (bound 5 %)
- m3_min_500_shielded: kpex C met3 500 um x 0.3 um shielded at 0.3 um is 111.162 fF against 109.528 fF by hand, ratio 1.0149 (bound 5 %)
