# Reduction and transient solver

This report was written by `ustrip solver-bench --report reports` on 2 workers, commit 20aa6a6, 2026-12-20 13:50 UTC, with the networks of `ustrip wires` and the pin loads of `build/lib/tt/ustrip_tt.lib`.

Every test net is the distributed network of `ustrip wires` with each sink loaded by its receiver's `rise_capacitance` or `fall_capacitance` from the written Liberty. Our solver drives it with each of the five bench drivers on both edges, and ngspice runs the same R and C with a PWL source behind the same resistor (`reltol=1e-6`, a maximum step of a thousandth of the run). The figure is the worst delay or slew error over the larger of 1 % and 0.5 ps.

| figure | value |
|---|---|
| solver | 0.080 (m3_min_500_open r0 fall rd3k_dt300p slew: 256.353 ps against 256.557 ps) |
| comparisons | 2080 figures of 54 nets |
| ngspice | 11.7 s in 10 decks run, 0 decks read from `build/refs/solver` |
| our solver | 10.7 s |

![solver errors](solver_errors.svg)

Over the decks that ngspice ran, our solver took 0.9187 of ngspice's time, both counted on one thread a job.

The reduction is taken with the rising-edge pin loads. Elmore delays run from the driver pin to each sink (the smallest and largest where there are several), and the pi is C_near, R and C_far.

| net | nodes | y1 fF | y2 fF ps | y3 fF ps^2 | pi or lump | Elmore ps | worst delay figure | worst slew figure |
|---|---|---|---|---|---|---|---|---|
| m1_min_20_open | 24 | 7.294 | -1.5070e0 | 3.2923e-1 | 0.396 fF, 31.671 ohm, 6.898 fF | 0.232 | 0.050 | 0.030 |
| m1_min_20_shielded | 24 | 10.374 | -2.4312e0 | 6.1360e-1 | 0.741 fF, 26.200 ohm, 9.633 fF | 0.288 | 0.040 | 0.013 |
| m1_min_100_open | 24 | 14.074 | -1.1200e1 | 1.0096e1 | 1.649 fF, 72.549 ohm, 12.425 fF | 1.055 | 0.026 | 0.040 |
| m1_min_100_shielded | 24 | 29.012 | -3.8711e1 | 5.8403e1 | 3.353 fF, 58.800 ohm, 25.658 fF | 1.860 | 0.024 | 0.055 |
| m1_min_500_open | 54 | 47.974 | -4.0755e2 | 4.0874e3 | 7.338 fF, 246.811 ohm, 40.636 fF | 12.433 | 0.030 | 0.043 |
| m1_min_500_shielded | 54 | 122.201 | -2.4641e3 | 5.8573e4 | 18.537 fF, 229.303 ohm, 103.664 fF | 29.686 | 0.015 | 0.022 |
| m1_min_2000_open | 204 | 175.098 | -1.9121e4 | 2.4940e6 | 28.505 fF, 889.769 ohm, 146.592 fF | 162.927 | 0.011 | 0.007 |
| m1_min_2000_shielded | 204 | 471.659 | -1.3603e5 | 4.6844e7 | 76.673 fF, 871.878 ohm, 394.986 fF | 430.448 | 0.003 | 0.003 |
| m1_2x_20_open | 24 | 7.357 | -1.1567e0 | 1.9150e-1 | 0.369 fF, 23.694 ohm, 6.987 fF | 0.177 | 0.047 | 0.046 |
| m1_2x_20_shielded | 24 | 10.439 | -1.8782e0 | 3.5905e-1 | 0.615 fF, 19.457 ohm, 9.825 fF | 0.219 | 0.040 | 0.011 |
| m1_2x_100_open | 24 | 14.425 | -6.9373e0 | 3.6921e0 | 1.390 fF, 40.830 ohm, 13.035 fF | 0.630 | 0.030 | 0.012 |
| m1_2x_100_shielded | 24 | 29.366 | -2.3955e1 | 2.1371e1 | 2.514 fF, 33.223 ohm, 26.852 fF | 1.103 | 0.021 | 0.055 |
| m1_2x_500_open | 54 | 49.769 | -2.3007e2 | 1.2372e3 | 6.987 fF, 125.701 ohm, 42.782 fF | 6.684 | 0.031 | 0.036 |
| m1_2x_500_shielded | 54 | 123.999 | -1.3397e3 | 1.6795e4 | 17.133 fF, 117.309 ohm, 106.866 fF | 15.658 | 0.030 | 0.059 |
| m1_2x_2000_open | 204 | 182.307 | -1.0506e4 | 7.1974e5 | 28.949 fF, 446.715 ohm, 153.358 fF | 85.594 | 0.028 | 0.014 |
| m1_2x_2000_shielded | 204 | 478.871 | -7.1168e4 | 1.2569e7 | 75.897 fF, 438.256 ohm, 402.974 fF | 220.745 | 0.005 | 0.004 |
| m2_min_20_open | 24 | 7.276 | -1.8735e0 | 5.1004e-1 | 0.395 fF, 39.562 ohm, 6.882 fF | 0.289 | 0.050 | 0.030 |
| m2_min_20_shielded | 24 | 10.473 | -3.0861e0 | 9.7444e-1 | 0.699 fF, 32.304 ohm, 9.774 fF | 0.362 | 0.038 | 0.027 |
| m2_min_100_open | 24 | 13.514 | -1.1439e1 | 1.0862e1 | 1.466 fF, 78.810 ohm, 12.048 fF | 1.110 | 0.035 | 0.047 |
| m2_min_100_shielded | 24 | 29.039 | -4.2626e1 | 6.9583e1 | 2.927 fF, 62.515 ohm, 26.112 fF | 2.016 | 0.021 | 0.055 |
| m2_min_500_open | 54 | 44.702 | -3.6568e2 | 3.5108e3 | 6.613 fF, 252.059 ohm, 38.089 fF | 11.897 | 0.032 | 0.048 |
| m2_min_500_shielded | 54 | 121.870 | -2.5167e3 | 6.0807e4 | 17.711 fF, 231.969 ohm, 104.159 fF | 30.179 | 0.021 | 0.031 |
| m2_min_2000_open | 204 | 161.657 | -1.6453e4 | 1.9962e6 | 26.056 fF, 894.773 ohm, 135.600 fF | 151.551 | 0.010 | 0.016 |
| m2_min_2000_shielded | 204 | 469.985 | -1.3604e5 | 4.6917e7 | 75.516 fF, 874.270 ohm, 394.469 fF | 431.068 | 0.003 | 0.004 |
| m2_2x_20_open | 24 | 7.316 | -1.5235e0 | 3.3432e-1 | 0.373 fF, 31.607 ohm, 6.943 fF | 0.234 | 0.048 | 0.042 |
| m2_2x_20_shielded | 24 | 10.517 | -2.5264e0 | 6.4343e-1 | 0.597 fF, 25.673 ohm, 9.920 fF | 0.293 | 0.037 | 0.037 |
| m2_2x_100_open | 24 | 13.749 | -7.3924e0 | 4.3491e0 | 1.184 fF, 46.821 ohm, 12.565 fF | 0.696 | 0.035 | 0.053 |
| m2_2x_100_shielded | 24 | 29.279 | -2.7766e1 | 2.8270e1 | 2.008 fF, 37.333 ohm, 27.272 fF | 1.256 | 0.023 | 0.055 |
| m2_2x_500_open | 54 | 45.917 | -2.0706e2 | 1.0744e3 | 6.015 fF, 130.044 ohm, 39.902 fF | 6.449 | 0.027 | 0.049 |
| m2_2x_500_shielded | 54 | 123.090 | -1.3881e3 | 1.7932e4 | 15.639 fF, 120.226 ohm, 107.451 fF | 16.126 | 0.030 | 0.055 |
| m2_2x_2000_open | 204 | 166.548 | -8.9150e3 | 5.6501e5 | 25.882 fF, 450.553 ohm, 140.666 fF | 79.185 | 0.007 | 0.024 |
| m2_2x_2000_shielded | 204 | 474.880 | -7.0997e4 | 1.2559e7 | 73.508 fF, 440.707 ohm, 401.371 fF | 221.082 | 0.006 | 0.006 |
| m3_min_20_open | 24 | 7.533 | -1.6287e0 | 3.7179e-1 | 0.399 fF, 31.997 ohm, 7.134 fF | 0.245 | 0.028 | 0.031 |
| m3_min_20_shielded | 24 | 10.316 | -2.5426e0 | 6.6154e-1 | 0.544 fF, 26.624 ohm, 9.772 fF | 0.297 | 0.039 | 0.036 |
| m3_min_100_open | 24 | 14.388 | -5.7073e0 | 2.3867e0 | 0.741 fF, 30.643 ohm, 13.647 fF | 0.498 | 0.029 | 0.024 |
| m3_min_100_shielded | 24 | 27.837 | -1.8779e1 | 1.3016e1 | 0.743 fF, 25.582 ohm, 27.094 fF | 0.835 | 0.026 | 0.046 |
| m3_min_500_open | 54 | 48.665 | -1.1060e2 | 2.7258e2 | 3.788 fF, 54.917 ohm, 44.877 fF | 3.054 | 0.025 | 0.080 |
| m3_min_500_shielded | 54 | 115.439 | -5.9439e2 | 3.2965e3 | 8.263 fF, 51.746 ohm, 107.176 fF | 6.819 | 0.023 | 0.014 |
| m3_min_2000_open | 204 | 177.201 | -3.9222e3 | 9.9816e4 | 23.082 fF, 165.126 ohm, 154.119 fF | 31.770 | 0.012 | 0.016 |
| m3_min_2000_shielded | 204 | 443.948 | -2.4227e4 | 1.5182e6 | 57.350 fF, 162.098 ohm, 386.598 fF | 78.150 | 0.006 | 0.008 |
| m3_2x_20_open | 24 | 7.633 | -1.5885e0 | 3.4912e-1 | 0.405 fF, 30.410 ohm, 7.227 fF | 0.237 | 0.014 | 0.038 |
| m3_2x_20_shielded | 24 | 10.413 | -2.4774e0 | 6.2111e-1 | 0.531 fF, 25.372 ohm, 9.881 fF | 0.287 | 0.040 | 0.009 |
| m3_2x_100_open | 24 | 14.785 | -5.1179e0 | 1.8458e0 | 0.594 fF, 25.415 ohm, 14.191 fF | 0.429 | 0.026 | 0.043 |
| m3_2x_100_shielded | 24 | 28.230 | -1.6729e1 | 1.0076e1 | 0.455 fF, 21.686 ohm, 27.774 fF | 0.713 | 0.030 | 0.058 |
| m3_2x_500_open | 54 | 50.545 | -8.1653e1 | 1.3811e2 | 2.270 fF, 35.037 ohm, 48.275 fF | 2.063 | 0.030 | 0.041 |
| m3_2x_500_shielded | 54 | 117.316 | -4.2533e2 | 1.6048e3 | 4.591 fF, 33.472 ohm, 112.726 fF | 4.519 | 0.022 | 0.044 |
| m3_2x_2000_open | 204 | 184.648 | -2.4205e3 | 3.5403e4 | 19.160 fF, 88.383 ohm, 165.489 fF | 18.169 | 0.027 | 0.010 |
| m3_2x_2000_shielded | 204 | 451.392 | -1.4274e4 | 5.0292e5 | 46.263 fF, 86.968 ohm, 405.129 fF | 43.655 | 0.003 | 0.002 |
| cg_trunk_16 | 162 | 268.761 | -5.0730e3 | 1.0638e5 | 26.842 fF, 86.681 ohm, 241.919 fF | 7.247 to 25.952 | 0.029 | 0.024 |
| clk_tree_4 | 38 | 22.030 | -1.2139e1 | 6.8174e0 | 0.414 fF, 25.981 ohm, 21.616 fF | 0.532 to 0.648 | 0.034 | 0.050 |
| clk_tree_8 | 82 | 69.585 | -2.1925e2 | 7.3835e2 | 4.481 fF, 51.728 ohm, 65.104 fF | 1.922 to 4.116 | 0.030 | 0.040 |
| clk_tree_16 | 258 | 492.203 | -2.9698e4 | 2.0525e6 | 62.488 fF, 160.830 ohm, 429.716 fF | 17.907 to 86.131 | 0.018 | 0.008 |
| ring_fan_4 | 42 | 34.687 | -3.2188e1 | 3.0404e1 | 0.609 fF, 27.718 ohm, 34.078 fF | 0.878 to 1.068 | 0.025 | 0.045 |
| ring_fan_8 | 90 | 162.046 | -1.1828e3 | 9.2264e3 | 10.421 fF, 51.447 ohm, 151.625 fF | 4.456 to 9.529 | 0.027 | 0.053 |

## Speed

`ustrip solver-speed` solves RC ladders of equal totals (2 kohm, 200 fF and a 2 fF load behind 1 kohm, a 50 ps ramp) on one thread. Steps count every step size tried.

| nodes | steps | halvings | seconds | ns a node and step |
|---|---|---|---|---|
| 10 | 1934 | 1 | 0.0006 | 30.9 |
| 100 | 1938 | 1 | 0.0030 | 15.3 |
| 1000 | 1940 | 1 | 0.0305 | 15.7 |
| 10000 | 1940 | 1 | 0.2828 | 14.6 |
