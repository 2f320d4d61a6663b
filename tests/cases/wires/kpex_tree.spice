* Made-up netlist in the form kpex 0.4.2 writes in RC mode: clkinv_2 driver d0 and receivers r0, r1 on a
* met2 trunk, with its report in kpex_tree.rdb. Landing of d0 to that of r0: 9.3 + 4.5 + 20 + 4.5 + 9.3
* (47.6 ohm), to that of r1: 9.3 + 4.5 + 20 + 40 + 4.5 + 9.3 (87.6 ohm). Net C: 3.5 + 0.25 fF (3.75 fF).
.SUBCKT tree d0.A d0.Y|tap|r0.A|r1.A r0.Y r1.Y d0.VPWR d0.VGND r0.VPWR r0.VGND
+ r1.VPWR r1.VGND d0.VPB r0.VPB r1.VPB sky130_gnd
M$1 d0.VPWR d0.A d0.Y|tap|r0.A|r1.A d0.VPB sky130_fd_pr__pfet_01v8_hvt L=0.15U W=1U
M$2 d0.Y|tap|r0.A|r1.A d0.A d0.VGND sky130_gnd sky130_fd_pr__nfet_01v8 L=0.15U
+ W=0.42U
M$3 r0.VPWR d0.Y|tap|r0.A|r1.A r0.Y r0.VPB sky130_fd_pr__pfet_01v8_hvt L=0.15U W=1U
M$4 r0.Y d0.Y|tap|r0.A|r1.A r0.VGND sky130_gnd sky130_fd_pr__nfet_01v8 L=0.15U
+ W=0.42U
M$5 r1.VPWR d0.Y|tap|r0.A|r1.A r1.Y r1.VPB sky130_fd_pr__pfet_01v8_hvt L=0.15U W=1U
M$6 r1.Y d0.Y|tap|r0.A|r1.A r1.VGND sky130_gnd sky130_fd_pr__nfet_01v8 L=0.15U
+ W=0.42U
Cext_1 VSUBS d0.Y|tap|r0.A|r1.A 3.5f
Cext_2 d0.Y|tap|r0.A|r1.A r1.VGND 250a
Rext_1 d0.Y|tap|r0.A|r1.A.$0.22 d0.Y|tap|r0.A|r1.A.$1.19 9.3 R
Rext_2 d0.Y|tap|r0.A|r1.A.$1.19 d0.Y|tap|r0.A|r1.A.$2.21 4.5 R
Rext_3 d0.Y|tap|r0.A|r1.A.$2.21 d0.Y|tap|r0.A|r1.A.$3.21 20 R
Rext_4 d0.Y|tap|r0.A|r1.A.$3.21 d0.Y|tap|r0.A|r1.A.$4.19 4.5 R
Rext_5 d0.Y|tap|r0.A|r1.A.$4.19 d0.Y|tap|r0.A|r1.A.$5.22 9.3 R
Rext_6 d0.Y|tap|r0.A|r1.A.$5.22 d0.Y|tap|r0.A|r1.A.$6.18 152 R
Rext_7 d0.Y|tap|r0.A|r1.A.$3.21 d0.Y|tap|r0.A|r1.A.$7.21 40 R
Rext_8 d0.Y|tap|r0.A|r1.A.$7.21 d0.Y|tap|r0.A|r1.A.$8.19 4.5 R
Rext_9 d0.Y|tap|r0.A|r1.A.$8.19 d0.Y|tap|r0.A|r1.A.$9.22 9.3 R
Rext_10 d0.Y|tap|r0.A|r1.A.$9.22 d0.Y|tap|r0.A|r1.A.$10.18 152 R
Rext_11 d0.Y|tap|r0.A|r1.A.$0.22 d0.Y|tap|r0.A|r1.A.$11.16 185 R
Rext_12 d0.Y|tap|r0.A|r1.A.$11.16 d0.Y|tap|r0.A|r1.A.P0.16 0 R
.ENDS tree
