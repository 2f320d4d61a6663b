# Peer timing

Every stage of the stage bench is timed by USTRIP and by OpenSTA in five configurations, and each is held to the same ngspice reference: the extracted driver cell, the full RC network and a receiver cell at every sink. Errors are signed shares of the ngspice value, positive where the model is late or slow. The kit's tables come from the kit's own characterisation and differ from our extracted cells before any wire is added, so the kit rows hold that gap as well as the load model's, while the gap between kit, lumped and kit, SPEF holds the load model's alone. Made by `ustrip peer-timing --full --liberty build/lib/tt/ustrip_tt.lib --report reports`, commit 1fae311, 2026-12-20 21:14 UTC.

| model | Liberty | net | OpenSTA delay calculator |
|---|---|---|---|
| USTRIP | ours | full RC network | none: Thevenin ramp at Ceff and our solver |
| kit, lumped | kit | wire capacitance lumped on the net, the Liberty's pin capacitances | dmp_ceff_elmore |
| kit, SPEF, dmp_ceff_elmore | kit | our SPEF | dmp_ceff_elmore |
| kit, SPEF, arnoldi | kit | our SPEF | arnoldi |
| ours, SPEF, dmp_ceff_elmore | ours | our SPEF | dmp_ceff_elmore |
| ours, SPEF, arnoldi | ours | our SPEF | arnoldi |

The 188 stages of dlxtp_1 D to Q are left out: OpenSTA 3.1.0 takes a latch output's slew and wire delays only from the enable arc, so behind D to Q it gives a slew and wire delays of 0 (pending row `opensta:latch-d-to-q`).

Where the kit's lumped load (the wire and the kit's pin capacitances) lies past the last load index of the kit's table, OpenSTA extrapolates the table in the lumped configuration, and the nets below say on how many stages. With our SPEF, OpenSTA looks the table up at its own Ceff, which may lie inside the table, so those rows say only where the total load lies past it.

## Summary

On the clock-gate trunk cg_trunk_16 (38 stages, the kit's table extrapolated on 20), against ngspice:

- USTRIP: driver-pin delay -0.5 % to +2.7 % (median +0.5 %, late on 34 of 38 stages); far-end delay -0.1 % to +3.3 % (median +1.2 %, late on 37 of 38 stages); far-end slew -1.5 % to +4.4 % (median -0.4 %, late on 16 of 38 stages).
- kit, lumped: driver-pin delay -16.9 % to +11.3 % (median -1.0 %, late on 18 of 38 stages); far-end delay -18.1 % to +9.9 % (median -4.1 %, late on 15 of 38 stages); far-end slew -19.9 % to +9.8 % (median -2.9 %, late on 14 of 38 stages).
- kit, SPEF, dmp_ceff_elmore: driver-pin delay -17.6 % to +8.9 % (median -2.8 %, late on 16 of 38 stages); far-end delay -17.6 % to +8.8 % (median -2.8 %, late on 16 of 38 stages); far-end slew -20.1 % to +10.3 % (median -2.6 %, late on 16 of 38 stages).
- kit, SPEF, arnoldi: driver-pin delay -17.8 % to +9.4 % (median -3.0 %, late on 15 of 38 stages); far-end delay -17.7 % to +9.3 % (median -3.0 %, late on 14 of 38 stages); far-end slew -19.3 % to +18.5 % (median -0.7 %, late on 18 of 38 stages).
- ours, SPEF, dmp_ceff_elmore: driver-pin delay -0.0 % to +3.0 % (median +1.1 %, late on 37 of 38 stages); far-end delay -0.0 % to +3.0 % (median +1.1 %, late on 37 of 38 stages); far-end slew -3.7 % to +1.6 % (median -1.3 %, late on 16 of 38 stages).
- ours, SPEF, arnoldi: driver-pin delay +0.0 % to +4.4 % (median +1.1 %, late on every stage); far-end delay -0.1 % to +4.4 % (median +1.3 %, late on 36 of 38 stages); far-end slew -1.5 % to +7.5 % (median -0.9 %, late on 16 of 38 stages).

With the kit's tables held, the lumped load alone (kit, lumped less kit, SPEF, dmp_ceff_elmore, stage by stage) moves the far-end delay by -1.7 % to +1.7 % of the ngspice value (median -0.5 %, late on 15 of 38 stages), and the far-end slew by -2.5 % to +1.1 % of the ngspice value (median -0.2 %, late on 17 of 38 stages).

On the 2000 um wires (336 stages, the kit's table extrapolated on 140), against ngspice:

- USTRIP: driver-pin delay -11.7 % to +0.5 % (median -1.4 %, late on 15 of 336 stages); far-end delay -1.3 % to +4.3 % (median +0.6 %, late on 260 of 336 stages); far-end slew +0.2 % to +20.6 % (median +4.0 %, late on every stage).
- kit, lumped: driver-pin delay -16.6 % to +57.8 % (median +5.9 %, late on 243 of 336 stages); far-end delay -22.0 % to +6.2 % (median -7.8 %, late on 26 of 336 stages); far-end slew -25.1 % to +9.5 % (median -6.5 %, late on 81 of 336 stages).
- kit, SPEF, dmp_ceff_elmore: driver-pin delay -18.0 % to +12.5 % (median -1.2 %, late on 150 of 336 stages); far-end delay -17.2 % to +8.3 % (median -2.1 %, late on 107 of 336 stages); far-end slew -18.7 % to +23.8 % (median +2.5 %, late on 192 of 336 stages).
- kit, SPEF, arnoldi: driver-pin delay -19.8 % to +23.2 % (median -0.2 %, late on 163 of 336 stages); far-end delay -17.6 % to +18.7 % (median +0.6 %, late on 173 of 336 stages); far-end slew -17.1 % to +31.8 % (median +7.5 %, late on 238 of 336 stages).
- ours, SPEF, dmp_ceff_elmore: driver-pin delay -1.0 % to +1.4 % (median +0.1 %, late on 203 of 336 stages); far-end delay -4.2 % to +1.0 % (median -0.5 %, late on 73 of 336 stages); far-end slew -3.2 % to +19.4 % (median -0.0 %, late on 168 of 336 stages).
- ours, SPEF, arnoldi: driver-pin delay -7.5 % to +18.5 % (median +1.0 %, late on 180 of 336 stages); far-end delay -2.5 % to +16.5 % (median +1.2 %, late on 180 of 336 stages); far-end slew +0.0 % to +24.4 % (median +5.0 %, late on every stage).

With the kit's tables held, the lumped load alone (kit, lumped less kit, SPEF, dmp_ceff_elmore, stage by stage) moves the far-end delay by -19.3 % to -0.4 % of the ngspice value (median -4.4 %, early on every stage), and the far-end slew by -48.9 % to +0.9 % of the ngspice value (median -3.3 %, late on 43 of 336 stages).

## All stages

| model | driver-pin delay | far-end delay | far-end slew |
|---|---|---|---|
| USTRIP | -11.7 % to +16.7 %, median -0.2 % | -4.1 % to +16.8 %, median +0.4 % | -9.7 % to +20.6 %, median -0.5 % |
| kit, lumped | -19.6 % to +57.8 %, median -1.9 % | -22.0 % to +15.0 %, median -4.0 % | -25.1 % to +11.0 %, median -6.2 % |
| kit, SPEF, dmp_ceff_elmore | -20.1 % to +15.3 %, median -2.8 % | -20.2 % to +15.2 %, median -2.8 % | -27.4 % to +23.8 %, median -6.3 % |
| kit, SPEF, arnoldi | -20.2 % to +23.2 %, median -2.8 % | -20.3 % to +18.7 %, median -2.8 % | -24.7 % to +31.8 %, median -3.9 % |
| ours, SPEF, dmp_ceff_elmore | -3.8 % to +16.9 %, median +0.2 % | -4.2 % to +16.8 %, median +0.1 % | -11.5 % to +19.4 %, median -2.6 % |
| ours, SPEF, arnoldi | -7.5 % to +18.5 %, median +0.3 % | -4.2 % to +16.7 %, median +0.3 % | -9.1 % to +24.4 %, median -0.0 % |

## Nets

Each error is the one largest in size over the net's stages, with the median beside it.

### cg_trunk_16

235.6 fF of wire, 16 sinks (dfrtp_4 CLK), 38 stages, the kit's table extrapolated on 20.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 466.8 to 2385.2 ps | 473.9 to 2414.2 ps | 310.7 to 2902.8 ps | |
| USTRIP | +2.7 % (+0.5 %) | +3.3 % (+1.2 %) | +4.4 % (-0.4 %) |  |
| kit, lumped | -16.9 % (-1.0 %) | -18.1 % (-4.1 %) | -19.9 % (-2.9 %) | the kit's table extrapolated on 20 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -17.6 % (-2.8 %) | -17.6 % (-2.8 %) | -20.1 % (-2.6 %) | total load past the kit's last index on 20 of 38 stages |
| kit, SPEF, arnoldi | -17.8 % (-3.0 %) | -17.7 % (-3.0 %) | -19.3 % (-0.7 %) | total load past the kit's last index on 20 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +3.0 % (+1.1 %) | +3.0 % (+1.1 %) | -3.7 % (-1.3 %) |  |
| ours, SPEF, arnoldi | +4.4 % (+1.1 %) | +4.4 % (+1.3 %) | +7.5 % (-0.9 %) |  |

### clk_tree_16

455.2 fF of wire, 16 sinks (clkbuf_4 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 715.3 to 1985.1 ps | 733.3 to 2075.4 ps | 553.5 to 2654.9 ps | |
| USTRIP | -1.4 % (-0.6 %) | +2.7 % (+1.0 %) | +8.8 % (+2.1 %) |  |
| kit, lumped | +14.0 % (+6.3 %) | +11.8 % (+4.4 %) | +7.9 % (+3.5 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +9.2 % (+1.1 %) | +9.0 % (+1.0 %) | +12.0 % (+6.2 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +10.7 % (+3.0 %) | +10.6 % (+3.2 %) | +21.9 % (+9.4 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | +2.0 % (+0.7 %) | +1.9 % (+0.6 %) | -3.6 % (+0.1 %) |  |
| ours, SPEF, arnoldi | +5.7 % (+3.1 %) | +5.8 % (+3.5 %) | +11.1 % (+2.3 %) |  |

### clk_tree_4

12.8 fF of wire, 4 sinks (clkbuf_4 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 78.4 to 634.2 ps | 78.9 to 634.8 ps | 57.2 to 293.5 ps | |
| USTRIP | +9.4 % (+1.1 %) | +9.5 % (+1.1 %) | +7.2 % (+1.4 %) |  |
| kit, lumped | -14.9 % (-3.1 %) | -15.2 % (-3.2 %) | -20.2 % (-3.3 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.1 % (-3.1 %) | -15.0 % (-3.1 %) | -21.7 % (-5.1 %) |  |
| kit, SPEF, arnoldi | -15.1 % (-3.1 %) | -15.1 % (-3.1 %) | -20.0 % (-2.9 %) |  |
| ours, SPEF, dmp_ceff_elmore | +9.5 % (+1.1 %) | +9.5 % (+1.1 %) | +6.1 % (-0.7 %) |  |
| ours, SPEF, arnoldi | +9.5 % (+1.1 %) | +9.5 % (+1.1 %) | +7.4 % (+1.9 %) |  |

### clk_tree_8

51.1 fF of wire, 8 sinks (clkbuf_4 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 193.0 to 935.4 ps | 194.9 to 939.7 ps | 130.6 to 786.0 ps | |
| USTRIP | +6.5 % (+0.9 %) | +6.8 % (+1.0 %) | +5.1 % (+0.6 %) |  |
| kit, lumped | -16.1 % (-1.9 %) | -16.8 % (-2.7 %) | -21.2 % (-1.3 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.5 % (-2.4 %) | -16.5 % (-2.4 %) | -21.8 % (-3.3 %) |  |
| kit, SPEF, arnoldi | -16.6 % (-2.2 %) | -16.6 % (-2.1 %) | -20.8 % (+0.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +6.7 % (+1.0 %) | +6.7 % (+1.0 %) | -4.5 % (-2.4 %) |  |
| ours, SPEF, arnoldi | +7.1 % (+0.9 %) | +7.1 % (+0.9 %) | +7.1 % (+1.5 %) |  |

### m1_2x_100_open

8.9 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 60.9 to 618.7 ps | 61.4 to 619.3 ps | 47.3 to 233.5 ps | |
| USTRIP | +8.0 % (+0.2 %) | +8.1 % (+0.3 %) | -5.9 % (-3.2 %) |  |
| kit, lumped | -15.8 % (-3.4 %) | -16.2 % (-3.5 %) | -21.1 % (-7.6 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.0 % (-3.5 %) | -16.0 % (-3.5 %) | -23.1 % (-10.4 %) |  |
| kit, SPEF, arnoldi | -16.0 % (-3.5 %) | -16.0 % (-3.5 %) | -20.9 % (-7.2 %) |  |
| ours, SPEF, dmp_ceff_elmore | +8.1 % (+0.3 %) | +8.1 % (+0.3 %) | -7.8 % (-5.6 %) |  |
| ours, SPEF, arnoldi | +8.1 % (+0.2 %) | +8.1 % (+0.2 %) | -5.6 % (-3.1 %) |  |

### m1_2x_100_shielded

23.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 99.7 to 650.1 ps | 100.7 to 651.2 ps | 70.9 to 358.9 ps | |
| USTRIP | +4.3 % (-0.0 %) | +4.4 % (+0.1 %) | -3.5 % (-1.5 %) |  |
| kit, lumped | -16.7 % (-3.5 %) | -17.0 % (-3.9 %) | -19.1 % (-5.9 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.9 % (-3.7 %) | -16.8 % (-3.7 %) | -20.4 % (-7.9 %) |  |
| kit, SPEF, arnoldi | -16.9 % (-3.8 %) | -16.9 % (-3.8 %) | -18.9 % (-4.9 %) |  |
| ours, SPEF, dmp_ceff_elmore | +4.4 % (+0.1 %) | +4.4 % (+0.1 %) | -5.8 % (-3.1 %) |  |
| ours, SPEF, arnoldi | +4.3 % (+0.1 %) | +4.3 % (+0.0 %) | -2.9 % (-1.4 %) |  |

### m1_2x_2000_open

176.8 fF of wire, 1 sink (clkinv_2 A), 38 stages, the kit's table extrapolated on 20.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 330.3 to 1730.3 ps | 416.6 to 1822.3 ps | 263.8 to 1979.1 ps | |
| USTRIP | -4.1 % (-1.1 %) | +2.4 % (+0.5 %) | +10.0 % (+4.3 %) |  |
| kit, lumped | +20.7 % (+2.5 %) | -19.7 % (-7.7 %) | -18.9 % (-6.7 %) | the kit's table extrapolated on 20 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -17.5 % (-2.9 %) | -16.9 % (-3.3 %) | -18.5 % (-1.2 %) | total load past the kit's last index on 20 of 38 stages |
| kit, SPEF, arnoldi | -18.4 % (-1.8 %) | -17.5 % (-0.7 %) | +25.7 % (+6.9 %) | total load past the kit's last index on 20 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +1.1 % (+0.1 %) | -1.5 % (-0.5 %) | +7.8 % (+0.0 %) |  |
| ours, SPEF, arnoldi | +7.0 % (+1.4 %) | +7.7 % (+2.7 %) | +18.7 % (+4.5 %) |  |

### m1_2x_2000_shielded

473.4 fF of wire, 1 sink (clkinv_2 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 628.6 to 1865.7 ps | 853.0 to 2094.9 ps | 617.6 to 2625.3 ps | |
| USTRIP | -4.7 % (-3.2 %) | +2.7 % (+1.3 %) | +13.3 % (+7.7 %) |  |
| kit, lumped | +24.8 % (+15.5 %) | -11.3 % (-7.7 %) | -8.3 % (-5.0 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +10.1 % (+1.0 %) | +6.7 % (-0.2 %) | +16.6 % (+6.0 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +14.3 % (+3.6 %) | +12.7 % (+5.5 %) | +30.3 % (+14.3 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | -0.5 % (+0.1 %) | -1.9 % (-1.3 %) | +8.4 % (+1.9 %) |  |
| ours, SPEF, arnoldi | +9.6 % (+4.4 %) | +9.7 % (+6.0 %) | +20.4 % (+8.1 %) |  |

### m1_2x_20_open

1.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 42.0 to 598.2 ps | 42.1 to 598.3 ps | 31.6 to 183.2 ps | |
| USTRIP | +13.8 % (+0.8 %) | +13.8 % (+0.8 %) | -8.9 % (-4.7 %) |  |
| kit, lumped | -14.8 % (-2.7 %) | -14.8 % (-2.7 %) | -24.8 % (-10.5 %) |  |
| kit, SPEF, dmp_ceff_elmore | -14.8 % (-2.7 %) | -14.8 % (-2.7 %) | -27.3 % (-12.5 %) |  |
| kit, SPEF, arnoldi | -14.8 % (-2.7 %) | -14.8 % (-2.7 %) | -24.7 % (-10.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +13.8 % (+0.8 %) | +13.8 % (+0.8 %) | -11.4 % (-6.9 %) |  |
| ours, SPEF, arnoldi | +13.8 % (+0.8 %) | +13.8 % (+0.8 %) | -8.7 % (-4.5 %) |  |

### m1_2x_20_shielded

4.9 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 50.4 to 607.9 ps | 50.6 to 608.1 ps | 40.9 to 205.4 ps | |
| USTRIP | +10.5 % (+0.4 %) | +10.5 % (+0.5 %) | -7.0 % (-3.8 %) |  |
| kit, lumped | -15.2 % (-2.7 %) | -15.4 % (-2.8 %) | -22.6 % (-8.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.3 % (-2.7 %) | -15.3 % (-2.7 %) | -25.0 % (-11.4 %) |  |
| kit, SPEF, arnoldi | -15.3 % (-2.7 %) | -15.3 % (-2.7 %) | -22.5 % (-8.5 %) |  |
| ours, SPEF, dmp_ceff_elmore | +10.6 % (+0.5 %) | +10.6 % (+0.5 %) | -9.1 % (-6.5 %) |  |
| ours, SPEF, arnoldi | +10.5 % (+0.5 %) | +10.5 % (+0.4 %) | -6.7 % (-3.6 %) |  |

### m1_2x_500_open

44.3 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 148.0 to 796.2 ps | 155.0 to 803.5 ps | 105.1 to 558.6 ps | |
| USTRIP | +2.4 % (-0.4 %) | +2.9 % (-0.2 %) | -3.3 % (-0.4 %) |  |
| kit, lumped | -16.3 % (-2.4 %) | -17.7 % (-4.6 %) | -18.6 % (-4.0 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.1 % (-3.6 %) | -17.0 % (-3.6 %) | -19.3 % (-2.6 %) |  |
| kit, SPEF, arnoldi | -17.3 % (-3.3 %) | -17.1 % (-3.3 %) | -17.8 % (+0.6 %) |  |
| ours, SPEF, dmp_ceff_elmore | +2.8 % (-0.2 %) | +2.7 % (-0.2 %) | -4.6 % (-1.9 %) |  |
| ours, SPEF, arnoldi | +4.1 % (-0.2 %) | +4.1 % (-0.3 %) | +6.8 % (+0.4 %) |  |

### m1_2x_500_shielded

118.5 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 296.0 to 1340.0 ps | 311.6 to 1357.1 ps | 183.1 to 1338.5 ps | |
| USTRIP | -1.6 % (-0.5 %) | +1.5 % (-0.1 %) | +2.7 % (+0.4 %) |  |
| kit, lumped | -16.4 % (-1.8 %) | -17.9 % (-4.3 %) | -17.9 % (-0.4 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.1 %) | -17.1 % (-3.1 %) | -18.2 % (-0.2 %) |  |
| kit, SPEF, arnoldi | -17.5 % (-3.2 %) | -17.3 % (-3.1 %) | -17.2 % (+2.5 %) |  |
| ours, SPEF, dmp_ceff_elmore | +1.2 % (-0.0 %) | +1.2 % (-0.1 %) | -3.0 % (-0.9 %) |  |
| ours, SPEF, arnoldi | +2.7 % (-0.4 %) | +2.7 % (-0.4 %) | +5.8 % (+1.1 %) |  |

### m1_min_100_open

8.6 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 59.7 to 617.6 ps | 60.7 to 618.6 ps | 46.9 to 231.0 ps | |
| USTRIP | +8.1 % (+0.2 %) | +8.2 % (+0.3 %) | -6.1 % (-3.4 %) |  |
| kit, lumped | -15.6 % (-3.3 %) | -16.2 % (-3.6 %) | -21.3 % (-7.8 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.9 % (-3.4 %) | -15.9 % (-3.4 %) | -23.3 % (-10.8 %) |  |
| kit, SPEF, arnoldi | -16.0 % (-3.5 %) | -15.9 % (-3.5 %) | -21.0 % (-7.0 %) |  |
| ours, SPEF, dmp_ceff_elmore | +8.3 % (+0.3 %) | +8.3 % (+0.3 %) | -8.0 % (-5.8 %) |  |
| ours, SPEF, arnoldi | +8.2 % (+0.2 %) | +8.2 % (+0.2 %) | -5.5 % (-3.0 %) |  |

### m1_min_100_shielded

23.5 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 98.3 to 649.2 ps | 100.1 to 651.0 ps | 70.6 to 356.0 ps | |
| USTRIP | +4.3 % (-0.0 %) | +4.4 % (+0.0 %) | -3.7 % (-1.4 %) |  |
| kit, lumped | -16.5 % (-3.4 %) | -17.2 % (-4.0 %) | -19.2 % (-6.1 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.9 % (-3.7 %) | -16.8 % (-3.7 %) | -20.4 % (-8.0 %) |  |
| kit, SPEF, arnoldi | -16.9 % (-3.8 %) | -16.9 % (-3.8 %) | -18.9 % (-4.7 %) |  |
| ours, SPEF, dmp_ceff_elmore | +4.4 % (+0.1 %) | +4.4 % (+0.1 %) | -5.8 % (-3.1 %) |  |
| ours, SPEF, arnoldi | +4.3 % (+0.1 %) | +4.3 % (+0.0 %) | +2.8 % (-1.2 %) |  |

### m1_min_2000_open

169.6 fF of wire, 1 sink (clkinv_2 A), 38 stages, the kit's table extrapolated on 20.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 277.5 to 1633.5 ps | 442.2 to 1807.8 ps | 313.5 to 1937.6 ps | |
| USTRIP | -7.3 % (-2.4 %) | +3.7 % (+0.6 %) | +16.6 % (+6.7 %) |  |
| kit, lumped | +36.9 % (+7.7 %) | -22.0 % (-11.7 %) | -24.1 % (-13.4 %) | the kit's table extrapolated on 20 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -18.0 % (-2.9 %) | -16.8 % (-3.7 %) | -18.7 % (+0.4 %) | total load past the kit's last index on 20 of 38 stages |
| kit, SPEF, arnoldi | +20.8 % (+0.2 %) | -17.6 % (+1.6 %) | +28.7 % (+11.2 %) | total load past the kit's last index on 20 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +1.3 % (+0.1 %) | -3.6 % (-0.9 %) | +15.9 % (+0.0 %) |  |
| ours, SPEF, arnoldi | +12.2 % (+1.2 %) | +13.1 % (+5.1 %) | +24.0 % (+9.3 %) |  |

### m1_min_2000_shielded

466.1 fF of wire, 1 sink (clkinv_2 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 492.5 to 1722.1 ps | 936.5 to 2171.5 ps | 770.1 to 2691.5 ps | |
| USTRIP | -11.6 % (-5.0 %) | +4.2 % (+2.4 %) | +20.6 % (+12.3 %) |  |
| kit, lumped | +57.3 % (+31.0 %) | -18.1 % (-14.6 %) | -24.9 % (-13.6 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +12.5 % (+1.6 %) | -5.9 % (-1.9 %) | +23.8 % (+9.7 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +23.0 % (+4.1 %) | +18.6 % (+6.9 %) | +31.8 % (+21.6 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | +0.9 % (+0.2 %) | -4.2 % (-2.4 %) | +19.3 % (+4.1 %) |  |
| ours, SPEF, arnoldi | +18.3 % (+7.0 %) | +16.4 % (+10.4 %) | +24.4 % (+14.4 %) |  |

### m1_min_20_open

1.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 41.8 to 598.0 ps | 42.0 to 598.2 ps | 31.4 to 182.6 ps | |
| USTRIP | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | -9.0 % (-4.7 %) |  |
| kit, lumped | -14.8 % (-2.7 %) | -14.9 % (-2.7 %) | -24.9 % (-10.6 %) |  |
| kit, SPEF, dmp_ceff_elmore | -14.9 % (-2.7 %) | -14.9 % (-2.7 %) | -27.4 % (-12.7 %) |  |
| kit, SPEF, arnoldi | -14.9 % (-2.7 %) | -14.9 % (-2.7 %) | -24.7 % (-10.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | -11.5 % (-7.0 %) |  |
| ours, SPEF, arnoldi | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | -8.7 % (-4.5 %) |  |

### m1_min_20_shielded

4.9 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 50.2 to 607.7 ps | 50.4 to 608.0 ps | 40.8 to 204.9 ps | |
| USTRIP | +10.5 % (+0.4 %) | +10.6 % (+0.5 %) | -7.0 % (-3.9 %) |  |
| kit, lumped | -15.1 % (-2.7 %) | -15.4 % (-2.8 %) | -22.7 % (-8.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.2 % (-2.7 %) | -15.2 % (-2.7 %) | -25.0 % (-11.5 %) |  |
| kit, SPEF, arnoldi | -15.2 % (-2.7 %) | -15.2 % (-2.7 %) | -22.5 % (-8.5 %) |  |
| ours, SPEF, dmp_ceff_elmore | +10.6 % (+0.5 %) | +10.6 % (+0.5 %) | -9.1 % (-6.6 %) |  |
| ours, SPEF, arnoldi | +10.6 % (+0.4 %) | +10.6 % (+0.4 %) | -6.7 % (-3.6 %) |  |

### m1_min_500_open

42.5 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 140.4 to 779.5 ps | 153.4 to 793.1 ps | 104.7 to 542.7 ps | |
| USTRIP | +2.3 % (-0.5 %) | +3.1 % (-0.1 %) | -4.5 % (+0.0 %) |  |
| kit, lumped | -15.5 % (-1.4 %) | -18.3 % (-5.4 %) | -19.0 % (-5.4 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.1 % (-3.4 %) | -16.8 % (-3.4 %) | -19.9 % (-3.2 %) |  |
| kit, SPEF, arnoldi | -17.4 % (-3.3 %) | -17.1 % (-3.0 %) | -17.5 % (+2.3 %) |  |
| ours, SPEF, dmp_ceff_elmore | +3.1 % (-0.1 %) | +3.0 % (-0.1 %) | -5.2 % (-2.2 %) |  |
| ours, SPEF, arnoldi | +5.6 % (-0.2 %) | +5.5 % (-0.2 %) | +9.8 % (+1.4 %) |  |

### m1_min_500_shielded

116.7 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 285.8 to 1318.5 ps | 315.4 to 1350.9 ps | 187.2 to 1325.3 ps | |
| USTRIP | -2.0 % (-0.7 %) | +1.9 % (-0.1 %) | +4.7 % (+1.2 %) |  |
| kit, lumped | -15.7 % (-0.9 %) | -18.5 % (-5.4 %) | -18.3 % (-2.2 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.2 % (-3.0 %) | -17.0 % (-3.1 %) | -18.8 % (-1.0 %) |  |
| kit, SPEF, arnoldi | -17.7 % (-3.2 %) | -17.4 % (-2.9 %) | +17.5 % (+4.0 %) |  |
| ours, SPEF, dmp_ceff_elmore | +1.4 % (+0.1 %) | +1.3 % (-0.2 %) | -3.2 % (-1.2 %) |  |
| ours, SPEF, arnoldi | +4.3 % (-0.5 %) | +4.2 % (-0.4 %) | +10.3 % (+2.3 %) |  |

### m2_2x_100_open

8.2 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 59.0 to 616.9 ps | 59.7 to 617.6 ps | 46.3 to 228.5 ps | |
| USTRIP | +8.3 % (+0.3 %) | +8.4 % (+0.3 %) | -6.0 % (-3.4 %) |  |
| kit, lumped | -15.7 % (-3.4 %) | -16.1 % (-3.5 %) | -21.4 % (-7.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.9 % (-3.5 %) | -15.9 % (-3.5 %) | -23.4 % (-10.8 %) |  |
| kit, SPEF, arnoldi | -15.9 % (-3.5 %) | -15.9 % (-3.5 %) | -21.1 % (-7.2 %) |  |
| ours, SPEF, dmp_ceff_elmore | +8.5 % (+0.3 %) | +8.5 % (+0.3 %) | -8.3 % (-5.8 %) |  |
| ours, SPEF, arnoldi | +8.4 % (+0.3 %) | +8.4 % (+0.3 %) | -5.7 % (-3.1 %) |  |

### m2_2x_100_shielded

23.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 99.3 to 649.9 ps | 100.5 to 651.1 ps | 70.8 to 358.2 ps | |
| USTRIP | +4.3 % (-0.0 %) | +4.4 % (+0.1 %) | -3.6 % (-1.4 %) |  |
| kit, lumped | -16.6 % (-3.5 %) | -17.1 % (-3.9 %) | -19.1 % (-6.0 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.9 % (-3.7 %) | -16.8 % (-3.7 %) | -20.4 % (-7.9 %) |  |
| kit, SPEF, arnoldi | -16.9 % (-3.8 %) | -16.9 % (-3.8 %) | -18.9 % (-4.9 %) |  |
| ours, SPEF, dmp_ceff_elmore | +4.4 % (+0.1 %) | +4.4 % (+0.1 %) | -5.8 % (-3.1 %) |  |
| ours, SPEF, arnoldi | +4.3 % (+0.1 %) | +4.3 % (+0.0 %) | -2.9 % (-1.3 %) |  |

### m2_2x_2000_open

161.0 fF of wire, 1 sink (clkinv_2 A), 38 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 313.8 to 1617.4 ps | 393.5 to 1702.8 ps | 247.4 to 1811.4 ps | |
| USTRIP | -4.1 % (-1.1 %) | +2.4 % (+0.5 %) | +9.9 % (+3.6 %) |  |
| kit, lumped | +20.5 % (+2.1 %) | -19.7 % (-7.7 %) | -18.9 % (-7.1 %) | the kit's table extrapolated on 8 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -17.5 % (-2.8 %) | -16.9 % (-3.1 %) | -18.5 % (-0.7 %) | total load past the kit's last index on 8 of 38 stages |
| kit, SPEF, arnoldi | -18.4 % (-1.9 %) | -17.5 % (-0.9 %) | +24.8 % (+7.0 %) | total load past the kit's last index on 8 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +1.2 % (+0.1 %) | -1.6 % (-0.5 %) | +6.8 % (-0.1 %) |  |
| ours, SPEF, arnoldi | +7.0 % (+1.3 %) | +7.6 % (+2.6 %) | +18.5 % (+4.7 %) |  |

### m2_2x_2000_shielded

469.4 fF of wire, 1 sink (clkinv_2 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 622.7 to 1850.3 ps | 847.4 to 2079.9 ps | 614.3 to 2605.0 ps | |
| USTRIP | -4.7 % (-3.2 %) | +2.7 % (+1.3 %) | +13.4 % (+7.8 %) |  |
| kit, lumped | +25.1 % (+15.7 %) | -11.3 % (-7.8 %) | -8.3 % (-5.2 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +10.1 % (+1.0 %) | +6.6 % (-0.2 %) | +16.6 % (+6.0 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +14.4 % (+3.5 %) | +12.8 % (+5.5 %) | +30.4 % (+14.5 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | -0.5 % (+0.1 %) | -1.8 % (-1.3 %) | +8.5 % (+1.9 %) |  |
| ours, SPEF, arnoldi | +9.8 % (+4.4 %) | +9.8 % (+6.0 %) | +20.6 % (+8.2 %) |  |

### m2_2x_20_open

1.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 41.8 to 598.0 ps | 42.1 to 598.2 ps | 31.5 to 182.8 ps | |
| USTRIP | +13.8 % (+0.8 %) | +13.9 % (+0.8 %) | -8.9 % (-4.7 %) |  |
| kit, lumped | -14.8 % (-2.7 %) | -14.9 % (-2.7 %) | -24.9 % (-10.6 %) |  |
| kit, SPEF, dmp_ceff_elmore | -14.8 % (-2.7 %) | -14.8 % (-2.7 %) | -27.3 % (-12.6 %) |  |
| kit, SPEF, arnoldi | -14.8 % (-2.7 %) | -14.8 % (-2.7 %) | -24.7 % (-10.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | -11.4 % (-6.9 %) |  |
| ours, SPEF, arnoldi | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | -8.7 % (-4.5 %) |  |

### m2_2x_20_shielded

5.0 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 50.6 to 608.1 ps | 50.8 to 608.4 ps | 41.0 to 205.9 ps | |
| USTRIP | +10.4 % (+0.4 %) | +10.5 % (+0.5 %) | -7.0 % (-3.8 %) |  |
| kit, lumped | -15.2 % (-2.7 %) | -15.4 % (-2.8 %) | -22.6 % (-8.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.3 % (-2.8 %) | -15.3 % (-2.8 %) | -24.9 % (-11.4 %) |  |
| kit, SPEF, arnoldi | -15.3 % (-2.8 %) | -15.3 % (-2.8 %) | -22.5 % (-8.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +10.5 % (+0.5 %) | +10.5 % (+0.5 %) | -9.0 % (-6.5 %) |  |
| ours, SPEF, arnoldi | +10.5 % (+0.4 %) | +10.5 % (+0.4 %) | -6.6 % (-3.5 %) |  |

### m2_2x_500_open

40.4 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 138.6 to 767.8 ps | 145.3 to 774.8 ps | 98.9 to 519.8 ps | |
| USTRIP | +2.6 % (-0.4 %) | +3.1 % (-0.1 %) | -3.8 % (-0.4 %) |  |
| kit, lumped | -16.2 % (-2.3 %) | -17.7 % (-4.5 %) | -18.7 % (-4.6 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.1 % (-3.4 %) | -16.9 % (-3.4 %) | -19.4 % (-3.5 %) |  |
| kit, SPEF, arnoldi | -17.3 % (-3.3 %) | -17.1 % (-3.2 %) | -17.9 % (-0.3 %) |  |
| ours, SPEF, dmp_ceff_elmore | +3.0 % (-0.2 %) | +2.9 % (-0.2 %) | -4.8 % (-2.1 %) |  |
| ours, SPEF, arnoldi | +4.3 % (-0.2 %) | +4.3 % (-0.1 %) | +7.2 % (+0.5 %) |  |

### m2_2x_500_shielded

117.6 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 294.4 to 1332.9 ps | 310.5 to 1350.5 ps | 182.6 to 1329.3 ps | |
| USTRIP | -1.6 % (-0.5 %) | +1.5 % (-0.2 %) | +2.8 % (+0.5 %) |  |
| kit, lumped | -16.4 % (-1.8 %) | -17.9 % (-4.3 %) | -18.0 % (-0.5 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.1 %) | -17.1 % (-3.1 %) | -18.2 % (-0.3 %) |  |
| kit, SPEF, arnoldi | -17.5 % (-3.2 %) | -17.3 % (-3.1 %) | -17.1 % (+2.5 %) |  |
| ours, SPEF, dmp_ceff_elmore | +1.2 % (-0.0 %) | +1.2 % (-0.1 %) | -3.0 % (-0.9 %) |  |
| ours, SPEF, arnoldi | +2.8 % (-0.4 %) | +2.8 % (-0.4 %) | +6.1 % (+1.2 %) |  |

### m2_min_100_open

8.0 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 58.2 to 616.1 ps | 59.2 to 617.2 ps | 46.0 to 227.0 ps | |
| USTRIP | +8.3 % (+0.3 %) | +8.5 % (+0.3 %) | -6.2 % (-3.5 %) |  |
| kit, lumped | -15.5 % (-3.3 %) | -16.2 % (-3.6 %) | -21.5 % (-7.9 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.8 % (-3.4 %) | -15.8 % (-3.4 %) | -23.5 % (-11.1 %) |  |
| kit, SPEF, arnoldi | -15.9 % (-3.4 %) | -15.8 % (-3.4 %) | -21.1 % (-7.1 %) |  |
| ours, SPEF, dmp_ceff_elmore | +8.6 % (+0.3 %) | +8.6 % (+0.3 %) | -8.4 % (-6.0 %) |  |
| ours, SPEF, arnoldi | +8.5 % (+0.3 %) | +8.5 % (+0.3 %) | -5.6 % (-3.0 %) |  |

### m2_min_100_shielded

23.5 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 98.3 to 649.2 ps | 100.2 to 651.1 ps | 70.7 to 356.3 ps | |
| USTRIP | +4.2 % (-0.0 %) | +4.4 % (+0.0 %) | -3.7 % (-1.4 %) |  |
| kit, lumped | -16.5 % (-3.3 %) | -17.2 % (-4.0 %) | -19.2 % (-6.2 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.9 % (-3.7 %) | -16.8 % (-3.7 %) | -20.4 % (-8.0 %) |  |
| kit, SPEF, arnoldi | -16.9 % (-3.9 %) | -16.9 % (-3.8 %) | -18.8 % (-4.6 %) |  |
| ours, SPEF, dmp_ceff_elmore | +4.5 % (+0.1 %) | +4.4 % (+0.1 %) | -5.9 % (-3.2 %) |  |
| ours, SPEF, arnoldi | +4.3 % (+0.1 %) | +4.2 % (+0.0 %) | +3.0 % (-1.2 %) |  |

### m2_min_2000_open

156.1 fF of wire, 1 sink (clkinv_2 A), 38 stages, the kit's table extrapolated on 4.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 267.3 to 1540.5 ps | 419.9 to 1702.9 ps | 294.9 to 1791.8 ps | |
| USTRIP | -7.1 % (-2.3 %) | +3.7 % (+0.4 %) | +16.2 % (+6.0 %) |  |
| kit, lumped | +36.4 % (+7.5 %) | -22.0 % (-11.5 %) | -23.7 % (-13.4 %) | the kit's table extrapolated on 4 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -18.0 % (-2.9 %) | -16.8 % (-3.6 %) | +23.3 % (+1.1 %) | total load past the kit's last index on 4 of 38 stages |
| kit, SPEF, arnoldi | +20.9 % (+0.2 %) | -17.6 % (+1.5 %) | +28.5 % (+11.1 %) | total load past the kit's last index on 4 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +1.4 % (+0.1 %) | -3.5 % (-0.9 %) | +18.9 % (-0.0 %) |  |
| ours, SPEF, arnoldi | +12.3 % (+0.9 %) | +12.8 % (+4.9 %) | +24.0 % (+9.2 %) |  |

### m2_min_2000_shielded

464.5 fF of wire, 1 sink (clkinv_2 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 489.4 to 1715.0 ps | 934.2 to 2165.2 ps | 769.6 to 2683.5 ps | |
| USTRIP | -11.7 % (-5.0 %) | +4.3 % (+2.4 %) | +20.6 % (+12.4 %) |  |
| kit, lumped | +57.8 % (+31.2 %) | -18.1 % (-14.6 %) | -25.1 % (-13.7 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +12.5 % (+1.6 %) | -5.9 % (-1.9 %) | +23.8 % (+9.8 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +23.2 % (+4.1 %) | +18.7 % (+6.9 %) | +31.7 % (+21.7 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | +1.1 % (+0.2 %) | -4.2 % (-2.5 %) | +19.4 % (+4.1 %) |  |
| ours, SPEF, arnoldi | +18.5 % (+7.0 %) | +16.5 % (+10.5 %) | +24.4 % (+14.5 %) |  |

### m2_min_20_open

1.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 41.7 to 597.9 ps | 42.0 to 598.1 ps | 31.4 to 182.5 ps | |
| USTRIP | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | -9.0 % (-4.8 %) |  |
| kit, lumped | -14.8 % (-2.6 %) | -14.9 % (-2.7 %) | -24.9 % (-10.6 %) |  |
| kit, SPEF, dmp_ceff_elmore | -14.9 % (-2.7 %) | -14.9 % (-2.7 %) | -27.4 % (-12.6 %) |  |
| kit, SPEF, arnoldi | -14.9 % (-2.7 %) | -14.9 % (-2.7 %) | -24.7 % (-10.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +14.0 % (+0.8 %) | +14.0 % (+0.8 %) | -11.5 % (-6.9 %) |  |
| ours, SPEF, arnoldi | +13.9 % (+0.8 %) | +13.9 % (+0.8 %) | +8.8 % (-4.5 %) |  |

### m2_min_20_shielded

5.0 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 50.4 to 608.0 ps | 50.7 to 608.3 ps | 41.0 to 205.6 ps | |
| USTRIP | +10.4 % (+0.4 %) | +10.5 % (+0.5 %) | -7.0 % (-3.9 %) |  |
| kit, lumped | -15.1 % (-2.7 %) | -15.4 % (-2.8 %) | -22.6 % (-8.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.3 % (-2.8 %) | -15.3 % (-2.8 %) | -25.0 % (-11.5 %) |  |
| kit, SPEF, arnoldi | -15.3 % (-2.8 %) | -15.3 % (-2.8 %) | -22.5 % (-8.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +10.6 % (+0.5 %) | +10.5 % (+0.5 %) | -9.0 % (-6.5 %) |  |
| ours, SPEF, arnoldi | +10.5 % (+0.4 %) | +10.5 % (+0.4 %) | -6.6 % (-3.5 %) |  |

### m2_min_500_open

39.2 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 132.6 to 755.5 ps | 144.7 to 768.5 ps | 99.3 to 509.7 ps | |
| USTRIP | +2.4 % (-0.5 %) | +3.3 % (-0.1 %) | -5.0 % (-0.0 %) |  |
| kit, lumped | -15.5 % (-1.5 %) | -18.3 % (-5.4 %) | -19.1 % (-5.8 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.0 % (-3.3 %) | -16.8 % (-3.3 %) | -20.1 % (-3.8 %) |  |
| kit, SPEF, arnoldi | -17.4 % (-3.3 %) | -17.1 % (-3.0 %) | -17.6 % (+1.1 %) |  |
| ours, SPEF, dmp_ceff_elmore | +3.3 % (-0.1 %) | +3.2 % (-0.1 %) | -5.5 % (-2.6 %) |  |
| ours, SPEF, arnoldi | +5.8 % (-0.2 %) | +5.8 % (-0.2 %) | +10.6 % (+1.3 %) |  |

### m2_min_500_shielded

116.4 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 284.9 to 1315.7 ps | 315.0 to 1348.6 ps | 187.2 to 1322.1 ps | |
| USTRIP | -2.1 % (-0.7 %) | +1.9 % (-0.1 %) | +4.8 % (+1.3 %) |  |
| kit, lumped | -15.6 % (-0.8 %) | -18.5 % (-5.4 %) | -18.3 % (-2.3 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.0 %) | -17.0 % (-3.1 %) | -18.9 % (-1.0 %) |  |
| kit, SPEF, arnoldi | -17.7 % (-3.1 %) | -17.4 % (-2.8 %) | +17.6 % (+4.1 %) |  |
| ours, SPEF, dmp_ceff_elmore | +1.4 % (+0.1 %) | +1.3 % (-0.2 %) | -3.2 % (-1.2 %) |  |
| ours, SPEF, arnoldi | +4.4 % (-0.5 %) | +4.3 % (-0.4 %) | +10.5 % (+2.3 %) |  |

### m3_2x_100_open

9.3 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 61.9 to 619.6 ps | 62.3 to 620.0 ps | 47.8 to 236.0 ps | |
| USTRIP | +7.8 % (+0.2 %) | +7.9 % (+0.2 %) | -5.8 % (-3.2 %) |  |
| kit, lumped | -15.9 % (-3.4 %) | -16.2 % (-3.5 %) | -21.0 % (-7.5 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.0 % (-3.5 %) | -16.0 % (-3.5 %) | -23.0 % (-10.2 %) |  |
| kit, SPEF, arnoldi | -16.1 % (-3.5 %) | -16.0 % (-3.5 %) | -20.9 % (-7.2 %) |  |
| ours, SPEF, dmp_ceff_elmore | +8.0 % (+0.2 %) | +7.9 % (+0.2 %) | -7.7 % (-5.5 %) |  |
| ours, SPEF, arnoldi | +7.9 % (+0.2 %) | +7.9 % (+0.2 %) | -5.5 % (-3.2 %) |  |

### m3_2x_100_shielded

22.7 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 96.9 to 648.2 ps | 97.6 to 648.9 ps | 69.0 to 348.4 ps | |
| USTRIP | +4.4 % (+0.0 %) | +4.5 % (+0.1 %) | -3.6 % (-1.6 %) |  |
| kit, lumped | -16.7 % (-3.5 %) | -16.9 % (-3.8 %) | -19.2 % (-5.9 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.9 % (-3.7 %) | -16.8 % (-3.7 %) | -20.5 % (-8.1 %) |  |
| kit, SPEF, arnoldi | -16.9 % (-3.8 %) | -16.9 % (-3.7 %) | -19.0 % (-5.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +4.5 % (+0.1 %) | +4.5 % (+0.1 %) | -5.7 % (-3.3 %) |  |
| ours, SPEF, arnoldi | +4.4 % (+0.1 %) | +4.4 % (+0.1 %) | -3.2 % (-1.5 %) |  |

### m3_2x_2000_open

179.1 fF of wire, 1 sink (clkinv_2 A), 38 stages, the kit's table extrapolated on 20.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 371.9 to 1786.1 ps | 390.1 to 1805.8 ps | 235.0 to 1976.3 ps | |
| USTRIP | -1.3 % (-0.4 %) | +1.1 % (+0.1 %) | +2.7 % (+1.0 %) |  |
| kit, lumped | -16.6 % (-1.6 %) | -17.7 % (-4.3 %) | -17.7 % (+0.0 %) | the kit's table extrapolated on 20 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.2 %) | -17.2 % (-3.2 %) | -18.0 % (-0.2 %) | total load past the kit's last index on 20 of 38 stages |
| kit, SPEF, arnoldi | -17.5 % (-2.9 %) | -17.3 % (-2.8 %) | -17.1 % (+2.2 %) | total load past the kit's last index on 20 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +0.8 % (+0.0 %) | -0.8 % (-0.1 %) | -2.6 % (-0.8 %) |  |
| ours, SPEF, arnoldi | +2.2 % (+0.4 %) | +2.2 % (+0.4 %) | +5.9 % (+0.8 %) |  |

### m3_2x_2000_shielded

445.9 fF of wire, 1 sink (clkinv_2 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 697.9 to 1861.6 ps | 741.7 to 1907.0 ps | 507.4 to 2403.8 ps | |
| USTRIP | -1.2 % (-0.6 %) | +0.9 % (+0.3 %) | +4.8 % (+1.7 %) |  |
| kit, lumped | +11.4 % (+3.3 %) | +6.2 % (-0.9 %) | +9.5 % (+5.2 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +8.8 % (+0.6 %) | +8.3 % (+0.5 %) | +12.3 % (+7.4 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +8.7 % (+2.1 %) | +8.4 % (+2.1 %) | +18.2 % (+10.2 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | -0.4 % (+0.0 %) | -0.5 % (-0.1 %) | -1.7 % (-0.0 %) |  |
| ours, SPEF, arnoldi | +2.6 % (+1.3 %) | +2.6 % (+1.4 %) | +6.5 % (+1.9 %) |  |

### m3_2x_20_open

2.1 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 42.7 to 599.1 ps | 42.9 to 599.3 ps | 32.6 to 185.4 ps | |
| USTRIP | +13.4 % (+0.8 %) | +13.4 % (+0.8 %) | -8.7 % (-4.6 %) |  |
| kit, lumped | -14.5 % (-2.7 %) | -14.6 % (-2.7 %) | -24.5 % (-10.3 %) |  |
| kit, SPEF, dmp_ceff_elmore | -14.6 % (-2.7 %) | -14.6 % (-2.7 %) | -27.0 % (-12.2 %) |  |
| kit, SPEF, arnoldi | -14.6 % (-2.7 %) | -14.6 % (-2.7 %) | -24.4 % (-10.1 %) |  |
| ours, SPEF, dmp_ceff_elmore | +13.5 % (+0.8 %) | +13.5 % (+0.8 %) | -11.0 % (-7.0 %) |  |
| ours, SPEF, arnoldi | +13.4 % (+0.8 %) | +13.4 % (+0.8 %) | -8.5 % (-4.3 %) |  |

### m3_2x_20_shielded

4.9 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 50.3 to 607.8 ps | 50.5 to 608.1 ps | 40.8 to 205.2 ps | |
| USTRIP | +10.5 % (+0.4 %) | +10.6 % (+0.5 %) | -7.0 % (-3.9 %) |  |
| kit, lumped | -15.1 % (-2.7 %) | -15.4 % (-2.8 %) | -22.6 % (-8.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.3 % (-2.7 %) | -15.2 % (-2.7 %) | -25.0 % (-11.5 %) |  |
| kit, SPEF, arnoldi | -15.3 % (-2.7 %) | -15.2 % (-2.7 %) | -22.5 % (-8.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +10.6 % (+0.5 %) | +10.6 % (+0.5 %) | -9.1 % (-6.6 %) |  |
| ours, SPEF, arnoldi | +10.6 % (+0.4 %) | +10.5 % (+0.4 %) | -6.7 % (-3.6 %) |  |

### m3_2x_500_open

45.0 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 152.4 to 804.7 ps | 154.5 to 806.9 ps | 104.7 to 564.9 ps | |
| USTRIP | +2.5 % (-0.3 %) | +2.7 % (-0.3 %) | -2.3 % (-0.7 %) |  |
| kit, lumped | -16.8 % (-3.3 %) | -17.3 % (-3.8 %) | -18.3 % (-3.1 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.1 % (-3.6 %) | -17.1 % (-3.6 %) | -19.1 % (-2.3 %) |  |
| kit, SPEF, arnoldi | -17.2 % (-3.6 %) | -17.1 % (-3.6 %) | -18.1 % (-1.0 %) |  |
| ours, SPEF, dmp_ceff_elmore | +2.6 % (-0.3 %) | +2.6 % (-0.3 %) | -4.5 % (-1.7 %) |  |
| ours, SPEF, arnoldi | +3.0 % (-0.3 %) | +3.0 % (-0.3 %) | +4.3 % (-0.5 %) |  |

### m3_2x_500_shielded

111.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 293.4 to 1297.1 ps | 297.8 to 1302.0 ps | 174.5 to 1264.2 ps | |
| USTRIP | -1.3 % (-0.4 %) | +1.2 % (-0.2 %) | +1.2 % (-0.0 %) |  |
| kit, lumped | -17.0 % (-2.8 %) | -17.4 % (-3.6 %) | -17.7 % (+0.2 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.2 %) | -17.2 % (-3.2 %) | -18.1 % (+0.3 %) |  |
| kit, SPEF, arnoldi | -17.3 % (-3.2 %) | -17.3 % (-3.2 %) | -17.4 % (+1.2 %) |  |
| ours, SPEF, dmp_ceff_elmore | +1.1 % (-0.2 %) | +1.1 % (-0.2 %) | -4.0 % (-0.9 %) |  |
| ours, SPEF, arnoldi | +1.7 % (-0.3 %) | +1.7 % (-0.3 %) | +2.2 % (+0.2 %) |  |

### m3_min_100_open

8.9 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 60.8 to 618.6 ps | 61.3 to 619.1 ps | 47.2 to 233.2 ps | |
| USTRIP | +8.0 % (+0.2 %) | +8.1 % (+0.3 %) | -5.9 % (-3.3 %) |  |
| kit, lumped | -15.8 % (-3.4 %) | -16.1 % (-3.5 %) | -21.1 % (-7.6 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.0 % (-3.5 %) | -16.0 % (-3.5 %) | -23.1 % (-10.4 %) |  |
| kit, SPEF, arnoldi | -16.0 % (-3.5 %) | -16.0 % (-3.5 %) | -21.0 % (-7.2 %) |  |
| ours, SPEF, dmp_ceff_elmore | +8.1 % (+0.3 %) | +8.1 % (+0.3 %) | -7.9 % (-5.6 %) |  |
| ours, SPEF, arnoldi | +8.1 % (+0.2 %) | +8.1 % (+0.2 %) | -5.6 % (-3.2 %) |  |

### m3_min_100_shielded

22.3 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 95.8 to 647.4 ps | 96.6 to 648.2 ps | 68.4 to 344.9 ps | |
| USTRIP | +4.5 % (+0.0 %) | +4.6 % (+0.1 %) | -3.7 % (-1.6 %) |  |
| kit, lumped | -16.7 % (-3.5 %) | -17.0 % (-3.8 %) | -19.2 % (-5.9 %) |  |
| kit, SPEF, dmp_ceff_elmore | -16.8 % (-3.7 %) | -16.8 % (-3.7 %) | -20.5 % (-8.2 %) |  |
| kit, SPEF, arnoldi | -16.9 % (-3.8 %) | -16.9 % (-3.7 %) | -19.0 % (-5.4 %) |  |
| ours, SPEF, dmp_ceff_elmore | +4.6 % (+0.1 %) | +4.6 % (+0.1 %) | -5.8 % (-3.4 %) |  |
| ours, SPEF, arnoldi | +4.5 % (+0.1 %) | +4.5 % (+0.1 %) | -3.1 % (-1.5 %) |  |

### m3_min_2000_open

171.7 fF of wire, 1 sink (clkinv_2 A), 38 stages, the kit's table extrapolated on 20.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 354.6 to 1723.1 ps | 386.4 to 1757.6 ps | 233.2 to 1903.6 ps | |
| USTRIP | -1.6 % (-0.5 %) | +1.4 % (+0.2 %) | +4.0 % (+1.6 %) |  |
| kit, lumped | -16.1 % (-0.7 %) | -18.2 % (-4.9 %) | -18.0 % (-0.9 %) | the kit's table extrapolated on 20 of 38 stages |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.1 %) | -17.1 % (-3.1 %) | -18.1 % (-0.7 %) | total load past the kit's last index on 20 of 38 stages |
| kit, SPEF, arnoldi | -17.6 % (-2.5 %) | -17.4 % (-2.3 %) | +17.1 % (+3.4 %) | total load past the kit's last index on 20 of 38 stages |
| ours, SPEF, dmp_ceff_elmore | +0.9 % (+0.1 %) | -0.9 % (-0.1 %) | -2.8 % (-1.0 %) |  |
| ours, SPEF, arnoldi | +3.4 % (+0.8 %) | +3.5 % (+0.9 %) | +9.5 % (+1.6 %) |  |

### m3_min_2000_shielded

438.4 fF of wire, 1 sink (clkinv_2 A), 18 stages, the kit's table extrapolated on 8.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 668.2 to 1815.0 ps | 746.8 to 1896.3 ps | 511.9 to 2379.2 ps | |
| USTRIP | -1.9 % (-1.1 %) | +1.3 % (+0.6 %) | +7.9 % (+3.0 %) |  |
| kit, lumped | +13.8 % (+5.6 %) | -6.9 % (-2.2 %) | +6.9 % (+3.7 %) | the kit's table extrapolated on 8 of 18 stages |
| kit, SPEF, dmp_ceff_elmore | +9.1 % (+0.7 %) | +8.0 % (+0.5 %) | +12.8 % (+7.3 %) | total load past the kit's last index on 8 of 18 stages |
| kit, SPEF, arnoldi | +9.9 % (+2.0 %) | +9.4 % (+2.3 %) | +21.7 % (+11.2 %) | total load past the kit's last index on 8 of 18 stages |
| ours, SPEF, dmp_ceff_elmore | +0.4 % (+0.1 %) | -0.6 % (-0.2 %) | -2.3 % (+1.1 %) |  |
| ours, SPEF, arnoldi | +4.3 % (+2.3 %) | +4.2 % (+2.4 %) | +10.5 % (+3.3 %) |  |

### m3_min_20_open

2.0 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 42.4 to 598.8 ps | 42.7 to 599.0 ps | 32.3 to 184.6 ps | |
| USTRIP | +13.5 % (+0.8 %) | +13.6 % (+0.8 %) | -8.8 % (-4.6 %) |  |
| kit, lumped | -14.6 % (-2.7 %) | -14.7 % (-2.7 %) | -24.6 % (-10.4 %) |  |
| kit, SPEF, dmp_ceff_elmore | -14.6 % (-2.7 %) | -14.6 % (-2.7 %) | -27.1 % (-12.3 %) |  |
| kit, SPEF, arnoldi | -14.7 % (-2.7 %) | -14.7 % (-2.7 %) | -24.5 % (-10.2 %) |  |
| ours, SPEF, dmp_ceff_elmore | +13.6 % (+0.8 %) | +13.6 % (+0.8 %) | -11.2 % (-7.0 %) |  |
| ours, SPEF, arnoldi | +13.6 % (+0.8 %) | +13.6 % (+0.8 %) | -8.6 % (-4.4 %) |  |

### m3_min_20_shielded

4.8 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 50.0 to 607.5 ps | 50.3 to 607.8 ps | 40.7 to 204.5 ps | |
| USTRIP | +10.6 % (+0.4 %) | +10.6 % (+0.5 %) | -7.1 % (-3.9 %) |  |
| kit, lumped | -15.1 % (-2.7 %) | -15.3 % (-2.8 %) | -22.7 % (-8.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -15.2 % (-2.7 %) | -15.2 % (-2.7 %) | -25.0 % (-11.5 %) |  |
| kit, SPEF, arnoldi | -15.2 % (-2.7 %) | -15.2 % (-2.7 %) | -22.6 % (-8.5 %) |  |
| ours, SPEF, dmp_ceff_elmore | +10.7 % (+0.5 %) | +10.7 % (+0.5 %) | -9.2 % (-6.6 %) |  |
| ours, SPEF, arnoldi | +10.6 % (+0.5 %) | +10.6 % (+0.4 %) | -6.7 % (-3.6 %) |  |

### m3_min_500_open

43.1 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 147.2 to 790.2 ps | 150.4 to 793.5 ps | 102.1 to 546.2 ps | |
| USTRIP | +2.6 % (-0.3 %) | +2.8 % (-0.2 %) | -2.7 % (-0.6 %) |  |
| kit, lumped | -16.7 % (-3.0 %) | -17.4 % (-3.9 %) | -18.4 % (-3.5 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.1 % (-3.6 %) | -17.0 % (-3.6 %) | -19.2 % (-2.8 %) |  |
| kit, SPEF, arnoldi | -17.2 % (-3.4 %) | -17.1 % (-3.4 %) | -18.1 % (-0.9 %) |  |
| ours, SPEF, dmp_ceff_elmore | +2.8 % (-0.2 %) | +2.7 % (-0.2 %) | -4.6 % (-1.8 %) |  |
| ours, SPEF, arnoldi | +3.3 % (-0.3 %) | +3.3 % (-0.3 %) | +4.8 % (-0.2 %) |  |

### m3_min_500_shielded

109.9 fF of wire, 1 sink (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 289.7 to 1281.8 ps | 296.4 to 1289.3 ps | 173.7 to 1245.4 ps | |
| USTRIP | -1.4 % (-0.4 %) | +1.3 % (-0.2 %) | -1.6 % (+0.1 %) |  |
| kit, lumped | -16.8 % (-2.7 %) | -17.5 % (-3.9 %) | -17.8 % (+0.1 %) |  |
| kit, SPEF, dmp_ceff_elmore | -17.3 % (-3.2 %) | -17.2 % (-3.2 %) | -18.2 % (-0.2 %) |  |
| kit, SPEF, arnoldi | -17.4 % (-3.2 %) | -17.3 % (-3.2 %) | -17.4 % (+1.5 %) |  |
| ours, SPEF, dmp_ceff_elmore | +1.2 % (-0.2 %) | +1.2 % (-0.2 %) | -4.2 % (-1.0 %) |  |
| ours, SPEF, arnoldi | +2.0 % (-0.3 %) | +1.9 % (-0.3 %) | +2.9 % (+0.5 %) |  |

### ring_fan_4

12.6 fF of wire, 4 sinks (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 101.9 to 693.1 ps | 102.7 to 694.4 ps | 81.0 to 422.8 ps | |
| USTRIP | +16.7 % (+0.8 %) | +16.8 % (+0.9 %) | -9.7 % (-5.6 %) |  |
| kit, lumped | -18.3 % (-2.0 %) | -18.7 % (-2.3 %) | -21.7 % (-11.7 %) |  |
| kit, SPEF, dmp_ceff_elmore | -18.5 % (-2.1 %) | -18.5 % (-2.1 %) | -22.7 % (-12.7 %) |  |
| kit, SPEF, arnoldi | -18.5 % (-2.1 %) | -18.6 % (-2.1 %) | -21.5 % (-10.9 %) |  |
| ours, SPEF, dmp_ceff_elmore | +16.9 % (+1.0 %) | +16.8 % (+0.9 %) | -10.9 % (-6.7 %) |  |
| ours, SPEF, arnoldi | +16.7 % (+0.9 %) | +16.7 % (+0.8 %) | -9.1 % (-5.3 %) |  |

### ring_fan_8

117.9 fF of wire, 8 sinks (clkinv_2 A), 38 stages.

| model | driver-pin delay | far-end delay | far-end slew | note |
|---|---|---|---|---|
| ngspice | 335.0 to 1667.6 ps | 339.4 to 1682.0 ps | 220.0 to 1764.8 ps | |
| USTRIP | +7.0 % (+0.9 %) | +7.3 % (+1.1 %) | -3.8 % (-1.6 %) |  |
| kit, lumped | -19.6 % (-0.9 %) | -20.5 % (-2.1 %) | -19.0 % (-5.0 %) |  |
| kit, SPEF, dmp_ceff_elmore | -20.1 % (-1.5 %) | -20.2 % (-1.6 %) | -19.3 % (-4.1 %) |  |
| kit, SPEF, arnoldi | -20.2 % (-1.4 %) | -20.3 % (-1.5 %) | -18.6 % (-3.0 %) |  |
| ours, SPEF, dmp_ceff_elmore | +7.2 % (+1.1 %) | +7.1 % (+1.1 %) | -5.2 % (-2.5 %) |  |
| ours, SPEF, arnoldi | +8.0 % (+1.5 %) | +7.9 % (+1.5 %) | -2.3 % (-1.7 %) |  |
