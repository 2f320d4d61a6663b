* Made-up netlist in the form kpex 0.6.12 writes in RC mode: the li1 of receiver r0 has two nodes,
* $3.li1 and $5.li1, each with an mcon into the routed met1, so r0 has no single pin.
.SUBCKT twomcons d0.A d0.Y|drv|r0.A r0.Y d0.VPWR d0.VGND r0.VPWR r0.VGND d0.VPB
+ r0.VPB sky130_gnd
X$1 d0.Y|drv|r0.A.P0.psdm d0.A d0.VPWR d0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15
+ w=1
X$2 d0.Y|drv|r0.A.P0.nsdm d0.A.P1.poly d0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X$3 r0.Y d0.Y|drv|r0.A r0.VPWR r0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1
X$4 r0.Y.P0.nsdm d0.Y|drv|r0.A.P1.poly r0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Cext_1 sky130_gnd d0.Y|drv|r0.A.$1.met1 0.5f
Rext_1 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.P0.psdm 585
Rext_2 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.P0.nsdm 185
Rext_3 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.$1.met1 9.3
Rext_4 d0.Y|drv|r0.A.$1.met1 d0.Y|drv|r0.A.$2.met1 10
Rext_5 d0.Y|drv|r0.A.$2.met1 d0.Y|drv|r0.A.$3.li1 9.3
Rext_6 d0.Y|drv|r0.A.$2.met1 d0.Y|drv|r0.A.$6.met1 2
Rext_7 d0.Y|drv|r0.A.$6.met1 d0.Y|drv|r0.A.$5.li1 9.3
Rext_8 d0.Y|drv|r0.A.$3.li1 d0.Y|drv|r0.A.$5.li1 12
Rext_9 d0.Y|drv|r0.A.$3.li1 d0.Y|drv|r0.A.$4.poly 152
Rext_10 d0.Y|drv|r0.A.$4.poly d0.Y|drv|r0.A 220
Rext_11 d0.Y|drv|r0.A.$4.poly d0.Y|drv|r0.A.P1.poly 200
.ENDS twomcons
