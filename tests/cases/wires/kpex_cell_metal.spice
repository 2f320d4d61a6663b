* Made-up netlist in the form kpex 0.6.12 writes in RC mode: the pin net of receiver r0 has met1 of
* its own inside the cell ($7.met1 to $8.met1, with mcons to $9.li1 and $5.li1), as RESET_B of
* dfrtp_4 has. Our mcon lands on $3.li1, so the driver pin to r0 is 9.3 + 10 + 9.3 (28.6 ohm).
.SUBCKT cellmetal d0.A d0.Y|drv|r0.RESET_B r0.Q d0.VPWR d0.VGND r0.VPWR r0.VGND
+ d0.VPB r0.VPB sky130_gnd
X$1 d0.Y|drv|r0.RESET_B.P0.psdm d0.A d0.VPWR d0.VPB sky130_fd_pr__pfet_01v8_hvt
+ l=0.15 w=1
X$2 d0.Y|drv|r0.RESET_B.P0.nsdm d0.A.P1.poly d0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X$3 \$12 d0.Y|drv|r0.RESET_B r0.VPWR r0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15
+ w=0.42
X$4 \$14.P0.nsdm d0.Y|drv|r0.RESET_B.P1.poly r0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Cext_1 sky130_gnd d0.Y|drv|r0.RESET_B.$7.met1 0.5f
Cext_2 sky130_gnd d0.Y|drv|r0.RESET_B.$1.met1 0.5f
Rext_1 d0.Y|drv|r0.RESET_B.$0.li1 d0.Y|drv|r0.RESET_B.P0.psdm 585
Rext_2 d0.Y|drv|r0.RESET_B.$0.li1 d0.Y|drv|r0.RESET_B.P0.nsdm 185
Rext_3 d0.Y|drv|r0.RESET_B.$0.li1 d0.Y|drv|r0.RESET_B.$1.met1 9.3
Rext_4 d0.Y|drv|r0.RESET_B.$1.met1 d0.Y|drv|r0.RESET_B.$2.met1 10
Rext_5 d0.Y|drv|r0.RESET_B.$2.met1 d0.Y|drv|r0.RESET_B.$3.li1 9.3
Rext_6 d0.Y|drv|r0.RESET_B.$3.li1 d0.Y|drv|r0.RESET_B.$4.poly 152
Rext_7 d0.Y|drv|r0.RESET_B.$4.poly d0.Y|drv|r0.RESET_B 220
Rext_8 d0.Y|drv|r0.RESET_B.$3.li1 d0.Y|drv|r0.RESET_B.$9.li1 5
Rext_9 d0.Y|drv|r0.RESET_B.$9.li1 d0.Y|drv|r0.RESET_B.$7.met1 9.3
Rext_10 d0.Y|drv|r0.RESET_B.$7.met1 d0.Y|drv|r0.RESET_B.$8.met1 3
Rext_11 d0.Y|drv|r0.RESET_B.$8.met1 d0.Y|drv|r0.RESET_B.$5.li1 9.3
Rext_12 d0.Y|drv|r0.RESET_B.$5.li1 d0.Y|drv|r0.RESET_B.$6.poly 152
Rext_13 d0.Y|drv|r0.RESET_B.$6.poly d0.Y|drv|r0.RESET_B.P1.poly 200
.ENDS cellmetal
