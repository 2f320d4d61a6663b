* Made-up netlist in the form kpex 0.4.2 writes in RC mode: clkinv_2 driver d0, clkinv_2 receiver r0,
* with its report in kpex_straight.rdb. Landing to landing: mcon 9.3, met1 0 and 10, mcon 9.3 (28.6 ohm).
* Net C: 0.125 + 0.25 + 1.5 fF (1.875 fF); Cext_4 is off the net. The li1 node $6.22 holds the
* driver's landing point but has no contact up, and $8.22 has a contact up to met1 of r0's own.
.SUBCKT straight d0.A d0.Y|drv|r0.A r0.Y d0.VPWR d0.VGND r0.VPWR r0.VGND d0.VPB
+ r0.VPB sky130_gnd
M$1 d0.VPWR d0.A d0.Y|drv|r0.A d0.VPB sky130_fd_pr__pfet_01v8_hvt L=0.15U W=1U
+ AS=0.265P AD=0.14P PS=2.53U PD=1.28U
M$2 d0.Y|drv|r0.A d0.A d0.VGND sky130_gnd sky130_fd_pr__nfet_01v8 L=0.15U W=0.42U
+ AS=0.1113P AD=0.0588P PS=1.37U PD=0.7U
M$3 r0.VPWR d0.Y|drv|r0.A r0.Y r0.VPB sky130_fd_pr__pfet_01v8_hvt L=0.15U W=1U
+ AS=0.265P AD=0.14P PS=2.53U PD=1.28U
M$4 r0.Y d0.Y|drv|r0.A r0.VGND sky130_gnd sky130_fd_pr__nfet_01v8 L=0.15U W=0.42U
+ AS=0.1113P AD=0.0588P PS=1.37U PD=0.7U
Cext_1 d0.A d0.Y|drv|r0.A 125a
Cext_2 d0.Y|drv|r0.A r0.VGND 0.25f
Cext_3 VSUBS d0.Y|drv|r0.A 1.5f
Cext_4 VSUBS d0.A 2f
Rext_1 d0.A.$0.18 d0.A.$1.22 152 R
Rext_2 d0.Y|drv|r0.A.$0.22 d0.Y|drv|r0.A.$1.19 9.3 R
Rext_3 d0.Y|drv|r0.A.$1.19 d0.Y|drv|r0.A.$2.19 0 R
Rext_4 d0.Y|drv|r0.A.$2.19 d0.Y|drv|r0.A.$3.19 10 R
Rext_5 d0.Y|drv|r0.A.$3.19 d0.Y|drv|r0.A.$4.22 9.3 R
Rext_6 d0.Y|drv|r0.A.$4.22 d0.Y|drv|r0.A.$5.18 152 R
Rext_7 d0.Y|drv|r0.A.$0.22 d0.Y|drv|r0.A.$6.22 20 R
Rext_8 d0.Y|drv|r0.A.$6.22 d0.Y|drv|r0.A.$7.16 185 R
Rext_9 d0.Y|drv|r0.A.$7.16 d0.Y|drv|r0.A.P0.16 0 R
Rext_10 d0.Y|drv|r0.A.$4.22 d0.Y|drv|r0.A.$8.22 30 R
Rext_11 d0.Y|drv|r0.A.$8.22 d0.Y|drv|r0.A.$9.19 9.3 R
.ENDS straight
