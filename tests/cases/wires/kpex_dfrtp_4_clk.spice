* Made-up netlist in the form kpex 0.6.12 writes in RC mode: clkinv_2 driver d0, dfrtp_4 receiver r0
* at CLK, and the VGND rails of both joined (as a shield would join them). In the kit's layout CLK of
* dfrtp_4 is poly and li1 only. The nfet X$4 on CLK sees only the joined VGND and an unnamed net, so
* it belongs to no one instance, and its poly is placed with r0 through the pfet X$3.
* Pin to pin: 9.3 + 10 + 9.3 (28.6 ohm). Net C: 0.5 + 0.25 fF (0.75 fF).
.SUBCKT dff d0.A d0.Y|drv|r0.CLK r0.Q d0.VPWR d0.VGND|r0.VGND r0.VPWR d0.VPB r0.VPB
+ sky130_gnd
X$1 d0.VPWR d0.A d0.Y|drv|r0.CLK d0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1
X$2 d0.Y|drv|r0.CLK.P0.nsdm d0.A.P1.poly d0.VGND|r0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X$3 r0.VPWR d0.Y|drv|r0.CLK.P0.poly \$7 r0.VPB sky130_fd_pr__pfet_01v8_hvt
+ l=0.15 w=0.64
X$4 d0.VGND|r0.VGND.P4.nsdm d0.Y|drv|r0.CLK.P1.poly \$7.P0.nsdm sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Cext_1 sky130_gnd d0.Y|drv|r0.CLK.$1.met1 0.5f
Cext_2 d0.Y|drv|r0.CLK.$4.poly d0.VGND|r0.VGND 0.25f
Rext_1 d0.Y|drv|r0.CLK d0.Y|drv|r0.CLK.$0.li1 585
Rext_2 d0.Y|drv|r0.CLK.$0.li1 d0.Y|drv|r0.CLK.P0.nsdm 185
Rext_3 d0.Y|drv|r0.CLK.$0.li1 d0.Y|drv|r0.CLK.$1.met1 9.3
Rext_4 d0.Y|drv|r0.CLK.$1.met1 d0.Y|drv|r0.CLK.$2.met1 10
Rext_5 d0.Y|drv|r0.CLK.$2.met1 d0.Y|drv|r0.CLK.$3.li1 9.3
Rext_6 d0.Y|drv|r0.CLK.$3.li1 d0.Y|drv|r0.CLK.$4.poly 152
Rext_7 d0.Y|drv|r0.CLK.$4.poly d0.Y|drv|r0.CLK.P0.poly 410
Rext_8 d0.Y|drv|r0.CLK.$4.poly d0.Y|drv|r0.CLK.P1.poly 284
.ENDS dff
