* Made-up netlist in the form kpex 0.6.12 writes in RC mode: clkinv_2 driver d0 and receivers r0, r1
* on a met1/met2 tree. Driver pin to r0: 9.3 + 4.5 + 20 + 4.5 + 9.3 (47.6 ohm), to r1: 9.3 + 4.5 + 20
* + 40 + 4.5 + 9.3 (87.6 ohm). Net C: 0.5 + 1 + 2 + 0.25 fF (3.75 fF).
.SUBCKT tree d0.A d0.Y|tap|r0.A|r1.A r0.Y r1.Y d0.VPWR d0.VGND r0.VPWR r0.VGND
+ r1.VPWR r1.VGND d0.VPB r0.VPB r1.VPB sky130_gnd
X$1 d0.Y|tap|r0.A|r1.A.P0.psdm d0.A d0.VPWR d0.VPB sky130_fd_pr__pfet_01v8_hvt
+ l=0.15 w=1
X$2 d0.Y|tap|r0.A|r1.A.P0.nsdm d0.A.P1.poly d0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X$3 r0.Y d0.Y|tap|r0.A|r1.A r0.VPWR r0.VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1
X$4 r0.Y.P0.nsdm d0.Y|tap|r0.A|r1.A.P1.poly r0.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X$5 r1.Y d0.Y|tap|r0.A|r1.A.P2.poly r1.VPWR r1.VPB sky130_fd_pr__pfet_01v8_hvt
+ l=0.15 w=1
X$6 r1.Y.P0.nsdm d0.Y|tap|r0.A|r1.A.P3.poly r1.VGND sky130_gnd
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
Cext_1 sky130_gnd d0.Y|tap|r0.A|r1.A.$0.li1 0.5f
Cext_2 d0.Y|tap|r0.A|r1.A.$2.met2 sky130_gnd 1f
Cext_3 d0.Y|tap|r0.A|r1.A.$6.met2 sky130_gnd 2f
Cext_4 d0.Y|tap|r0.A|r1.A.P3.poly r1.VGND 0.25f
Rext_1 d0.Y|tap|r0.A|r1.A.P0.psdm d0.Y|tap|r0.A|r1.A.$0.li1 585
Rext_2 d0.Y|tap|r0.A|r1.A.P0.nsdm d0.Y|tap|r0.A|r1.A.$0.li1 185
Rext_3 d0.Y|tap|r0.A|r1.A.$0.li1 d0.Y|tap|r0.A|r1.A.$1.met1 9.3
Rext_4 d0.Y|tap|r0.A|r1.A.$1.met1 d0.Y|tap|r0.A|r1.A.$2.met2 4.5
Rext_5 d0.Y|tap|r0.A|r1.A.$2.met2 d0.Y|tap|r0.A|r1.A.$3.met2 20
Rext_6 d0.Y|tap|r0.A|r1.A.$3.met2 d0.Y|tap|r0.A|r1.A.$4.met1 4.5
Rext_7 d0.Y|tap|r0.A|r1.A.$4.met1 d0.Y|tap|r0.A|r1.A.$5.li1 9.3
Rext_8 d0.Y|tap|r0.A|r1.A.$5.li1 d0.Y|tap|r0.A|r1.A.$9.poly 152
Rext_9 d0.Y|tap|r0.A|r1.A.$9.poly d0.Y|tap|r0.A|r1.A 220
Rext_10 d0.Y|tap|r0.A|r1.A.$9.poly d0.Y|tap|r0.A|r1.A.P1.poly 200
Rext_11 d0.Y|tap|r0.A|r1.A.$3.met2 d0.Y|tap|r0.A|r1.A.$6.met2 40
Rext_12 d0.Y|tap|r0.A|r1.A.$6.met2 d0.Y|tap|r0.A|r1.A.$7.met1 4.5
Rext_13 d0.Y|tap|r0.A|r1.A.$7.met1 d0.Y|tap|r0.A|r1.A.$8.li1 9.3
Rext_14 d0.Y|tap|r0.A|r1.A.$8.li1 d0.Y|tap|r0.A|r1.A.$10.poly 152
Rext_15 d0.Y|tap|r0.A|r1.A.$10.poly d0.Y|tap|r0.A|r1.A.P2.poly 220
Rext_16 d0.Y|tap|r0.A|r1.A.$10.poly d0.Y|tap|r0.A|r1.A.P3.poly 200
.ENDS tree
