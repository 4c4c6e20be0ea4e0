.subckt coquad_bias IBIAS IF1 IF2 IC1 IC2 IX1 IX2 IHP IBP ILP VDD VSS

* VDD is not connected. Every device sits on VSS, and the bench current is the
* only reference.

* input, 10 uA
xres IBIAS ngate VSS sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, 0.3 V keeps the mirror devices out of triode
xcasia ngate IBIAS zin VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit, low vov
xcasib ngate IBIAS zin VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmiria zin ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 32 um2 for 0.5 % sigma per output
xmirib zin ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

* outputs, 5 uA each
xcasf1 IF1 IBIAS zf1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirf1 zf1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcasf2 IF2 IBIAS zf2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirf2 zf2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcasc1 IC1 IBIAS zc1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirc1 zc1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcasc2 IC2 IBIAS zc2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirc2 zc2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcasx1 IX1 IBIAS zx1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirx1 zx1 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcasx2 IX2 IBIAS zx2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirx2 zx2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcashp IHP IBIAS zhp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirhp zhp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcasbp IBP IBIAS zbp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirbp zbp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xcaslp ILP IBIAS zlp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmirlp zlp ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit

.ends coquad_bias
