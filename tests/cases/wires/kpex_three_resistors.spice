* Made-up netlist in the form kpex 0.6.12 writes in RC mode: clkinv_2 driver d0, clkinv_2 receiver r0
* Pin to pin: mcon 9.3, met1 10, mcon 9.3 (28.6 ohm). Net C: 0.125 + 0.25 + 1 + 0.5 fF (1.875 fF),
* Cext_2 has both ends on the net and Cext_6 is off the net.
.SUBCKT three d0.A d0.Y|drv|r0.A r0.Y d0.VPWR d0.VGND r0.VPWR r0.VGND d0.VPB
+ r0.VPB sky130_gnd
X$1 d0.Y|drv|r0.A.P0.psdm d0.A d0.VPWR d0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15
+ w=1 as=0.265 ad=0.14 ps=2.53 pd=1.28
X$2 d0.Y|drv|r0.A.P0.nsdm d0.A.P1.poly d0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 as=0.1113 ad=0.0588 ps=1.37 pd=0.7
X$3 r0.Y d0.Y|drv|r0.A r0.VPWR r0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1
+ as=0.265 ad=0.14 ps=2.53 pd=1.28
X$4 r0.Y.P0.nsdm d0.Y|drv|r0.A.P1.poly r0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 as=0.1113 ad=0.0588 ps=1.37 pd=0.7
Cext_1 d0.A d0.Y|drv|r0.A.$0.li1 0.125f
Cext_2 d0.Y|drv|r0.A.$1.met1 d0.Y|drv|r0.A.$2.met1 0.0625f
Cext_3 d0.Y|drv|r0.A.$2.met1 r0.VGND 0.25f
Cext_4 sky130_gnd d0.Y|drv|r0.A 1f
Cext_5 sky130_gnd d0.Y|drv|r0.A.$1.met1 0.5f
Cext_6 sky130_gnd d0.A 2f
Rext_1 d0.A d0.A.P1.poly 150
Rext_2 d0.Y|drv|r0.A d0.Y|drv|r0.A.$4.poly 220
Rext_3 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.$1.met1 9.3
Rext_4 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.P0.nsdm 185
Rext_5 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.P0.psdm 585
Rext_6 d0.Y|drv|r0.A.$1.met1 d0.Y|drv|r0.A.$2.met1 10
Rext_7 d0.Y|drv|r0.A.$2.met1 d0.Y|drv|r0.A.$3.li1 9.3
Rext_8 d0.Y|drv|r0.A.$3.li1 d0.Y|drv|r0.A.$4.poly 152
Rext_9 d0.Y|drv|r0.A.$4.poly d0.Y|drv|r0.A.P1.poly 200
.ENDS three
