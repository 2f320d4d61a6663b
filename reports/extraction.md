# Extraction, Magic against kpex

Every test net is extracted by Magic and by kpex (2.5D, RC) from the same GDS. For each net we compare the total capacitance of the signal net and the resistance from the driver pin to each sink pin. The error is (Magic - kpex) / kpex, so kpex is the reference, and the R error of a net is that of its worst sink. The specification allows 5 % on R and 15 % on C for every net.

The figures below come from this run:

```text
ustrip wires on 54 cases of tests/cases/wires.toml, 2 workers, commit ca96ebd, 2026-12-20 08:54 UTC
```

## Results

54 nets with 104 sinks were compared. 0 nets miss the R bound and 27 nets miss the C bound. Every net past a bound is kept in the histograms and listed by name in the pending list.

| Figure | Bound (%) | Worst net | Worst error (%) | Nets past the bound |
| --- | --- | --- | --- | --- |
| R | 5 | clk_tree_4 (sink r0) | +4.33 | 0 |
| C | 15 | m2_min_2000_shielded | +94.40 | 27 |

The R histogram counts one entry a sink and the C histogram one a net. The red lines mark the bounds.

![R error of every sink](extraction_r.svg)

![C error of every net](extraction_c.svg)

## Worst nets by R

| Net | Layer | Kind | Length (um) | Sink | Magic (ohm) | kpex (ohm) | Error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| clk_tree_4 | met3+met2 | open-tree | 100 | r0 | 49.00 | 46.97 | +4.33 |
| clk_tree_8 | met3+met2 | open-tree | 500 | r0 | 54.88 | 52.85 | +3.85 |
| clk_tree_16 | met3+met2 | shielded-tree | 2000 | r0 | 64.67 | 62.64 | +3.25 |
| ring_fan_4 | met3+met2 | open-tree | 100 | r0 | 47.10 | 46.97 | +0.27 |
| ring_fan_8 | met3+met2 | shielded-tree | 500 | r0 | 52.97 | 52.85 | +0.24 |
| cg_trunk_16 | met3+met2 | shielded-tree | 1000 | r0 | 52.97 | 52.85 | +0.24 |
| m3_min_500_open | met3 | open | 500 | r0 | 112.7 | 112.7 | +0.00 |
| m3_min_500_shielded | met3 | shielded | 500 | r0 | 112.7 | 112.7 | +0.00 |
| m2_min_100_open | met2 | open | 100 | r0 | 116.7 | 116.7 | -0.00 |
| m2_min_100_shielded | met2 | shielded | 100 | r0 | 116.7 | 116.7 | -0.00 |

## Worst nets by C

| Net | Layer | Kind | Length (um) | Magic (fF) | kpex (fF) | Error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| m2_min_2000_shielded | met2 | shielded | 2000 | 466.1 | 239.8 | +94.40 |
| m2_min_500_shielded | met2 | shielded | 500 | 118.0 | 61.12 | +93.05 |
| m2_2x_2000_shielded | met2 | shielded | 2000 | 471.0 | 244.6 | +92.51 |
| m1_min_2000_shielded | met1 | shielded | 2000 | 467.8 | 243.1 | +92.40 |
| m2_2x_500_shielded | met2 | shielded | 500 | 119.2 | 62.32 | +91.23 |
| m1_min_500_shielded | met1 | shielded | 500 | 118.3 | 61.89 | +91.15 |
| m3_min_2000_shielded | met3 | shielded | 2000 | 440.0 | 231.5 | +90.06 |
| m1_2x_2000_shielded | met1 | shielded | 2000 | 474.9 | 250.3 | +89.74 |
| m3_min_500_shielded | met3 | shielded | 500 | 111.5 | 59.12 | +88.61 |
| m1_2x_500_shielded | met1 | shielded | 500 | 120.1 | 63.67 | +88.58 |

## Nets past a bound

| Net | Figure | Magic | kpex | Error (%) |
| --- | --- | --- | --- | --- |
| m1_min_20_shielded | C | 6.480 fF | 3.902 fF | +66.09 |
| m1_min_100_shielded | C | 25.12 fF | 13.57 fF | +85.14 |
| m1_min_500_shielded | C | 118.3 fF | 61.89 fF | +91.15 |
| m1_min_2000_shielded | C | 467.8 fF | 243.1 fF | +92.40 |
| m1_2x_20_shielded | C | 6.504 fF | 3.944 fF | +64.91 |
| m1_2x_100_shielded | C | 25.43 fF | 13.90 fF | +82.98 |
| m1_2x_500_shielded | C | 120.1 fF | 63.67 fF | +88.58 |
| m1_2x_2000_shielded | C | 474.9 fF | 250.3 fF | +89.74 |
| m2_min_20_shielded | C | 6.599 fF | 3.956 fF | +66.80 |
| m2_min_100_shielded | C | 25.16 fF | 13.48 fF | +86.63 |
| m2_min_500_shielded | C | 118.0 fF | 61.12 fF | +93.05 |
| m2_min_2000_shielded | C | 466.1 fF | 239.8 fF | +94.40 |
| m2_2x_20_shielded | C | 6.597 fF | 3.975 fF | +65.97 |
| m2_2x_100_shielded | C | 25.36 fF | 13.70 fF | +85.12 |
| m2_2x_500_shielded | C | 119.2 fF | 62.32 fF | +91.23 |
| m2_2x_2000_shielded | C | 471.0 fF | 244.6 fF | +92.51 |
| m3_min_20_shielded | C | 6.378 fF | 3.950 fF | +61.47 |
| m3_min_100_shielded | C | 23.90 fF | 13.14 fF | +81.81 |
| m3_min_500_shielded | C | 111.5 fF | 59.12 fF | +88.61 |
| m3_min_2000_shielded | C | 440.0 fF | 231.5 fF | +90.06 |
| m3_2x_20_shielded | C | 6.469 fF | 4.035 fF | +60.32 |
| m3_2x_100_shielded | C | 24.29 fF | 13.53 fF | +79.55 |
| m3_2x_500_shielded | C | 113.4 fF | 60.98 fF | +85.91 |
| m3_2x_2000_shielded | C | 447.4 fF | 238.9 fF | +87.26 |
| cg_trunk_16 | C | 244.0 fF | 137.8 fF | +77.13 |
| clk_tree_16 | C | 462.8 fF | 253.7 fF | +82.41 |
| ring_fan_8 | C | 124.9 fF | 72.02 fF | +73.41 |

## Hand checks

- m1_min_500_open: Magic R met1 500 um x 0.14 um open is 464.868 ohm against 465.029 ohm by hand, ratio 0.9997 (bound 2 %)
- m1_min_500_open: Magic C met1 500 um x 0.14 um open is 42.458 fF against 42.386 fF by hand, ratio 1.0017 (bound 5 %)
- m1_min_500_open: kpex C met1 500 um x 0.14 um open is 42.167 fF against 42.386 fF by hand, ratio 0.9948 (bound 5 %)
- m1_min_500_shielded: Magic R met1 500 um x 0.14 um shielded at 0.14 um is 464.868 ohm against 465.029 ohm by hand, ratio 0.9997 (bound 2 %)
- m1_min_500_shielded: Magic C met1 500 um x 0.14 um shielded at 0.14 um is 116.735 fF against 116.498 fF by hand, ratio 1.0020 (bound 5 %)
- m1_min_500_shielded: kpex C met1 500 um x 0.14 um shielded at 0.14 um is 60.321 fF against 116.498 fF by hand, ratio 0.5178, outside the bound (sidewall at half its coefficient: ratio 1.0039 to the hand value with half the sidewall; bound 5 %)
- m2_min_500_open: Magic R met2 500 um x 0.14 um open is 473.823 ohm against 474.029 ohm by hand, ratio 0.9996 (bound 2 %)
- m2_min_500_open: Magic C met2 500 um x 0.14 um open is 39.186 fF against 38.996 fF by hand, ratio 1.0049 (bound 5 %)
- m2_min_500_open: kpex C met2 500 um x 0.14 um open is 38.895 fF against 38.996 fF by hand, ratio 0.9974 (bound 5 %)
- m2_min_500_shielded: Magic R met2 500 um x 0.14 um shielded at 0.14 um is 473.823 ohm against 474.029 ohm by hand, ratio 0.9996 (bound 2 %)
- m2_min_500_shielded: Magic C met2 500 um x 0.14 um shielded at 0.14 um is 116.423 fF against 116.049 fF by hand, ratio 1.0032 (bound 5 %)
- m2_min_500_shielded: kpex C met2 500 um x 0.14 um shielded at 0.14 um is 59.551 fF against 116.049 fF by hand, ratio 0.5132, outside the bound (sidewall at half its coefficient: ratio 1.0054 to the hand value with half the sidewall; bound 5 %)
- m3_min_500_open: Magic R met3 500 um x 0.3 um open is 112.749 ohm against 112.753 ohm by hand, ratio 1.0000 (bound 2 %)
- m3_min_500_open: Magic C met3 500 um x 0.3 um open is 43.149 fF against 42.870 fF by hand, ratio 1.0065 (bound 5 %)
- m3_min_500_open: kpex C met3 500 um x 0.3 um open is 42.856 fF against 42.870 fF by hand, ratio 0.9997 (bound 5 %)
- m3_min_500_shielded: Magic R met3 500 um x 0.3 um shielded at 0.3 um is 112.749 ohm against 112.753 ohm by hand, ratio 1.0000 (bound 2 %)
- m3_min_500_shielded: Magic C met3 500 um x 0.3 um shielded at 0.3 um is 109.929 fF against 109.528 fF by hand, ratio 1.0037 (bound 5 %)
- m3_min_500_shielded: kpex C met3 500 um x 0.3 um shielded at 0.3 um is 57.545 fF against 109.528 fF by hand, ratio 0.5254, outside the bound (sidewall at half its coefficient: ratio 1.0154 to the hand value with half the sidewall; bound 5 %)
