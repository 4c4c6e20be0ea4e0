* model bench reader case: an integrator cell as Magic extracts it and a top cell
.subckt coquad_int1 YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN XCMO XCMC CMO CMC VG VCM VDD VSS IBF IBC IBX
X216 mid VG XP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=2.73
X265 XN VG mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2.73
X300 xf_sp VG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X1 ZP VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X2 ZP VSS sky130_fd_pr__cap_mim_m3_1 l=24.85
+ w=24.85
X3 VSS ZP sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X4 ZP VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85 $ bottom plate on VSS
X5 ZN VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X20 xf_op VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw1 ZP VSS 30f
Cw2 ZN ZP 5e-15
Cw3 xf_op ZP 0.002p
Cw4 ZN VSS 40f
.ends coquad_int1

.subckt coquad VDD VSS Z1P Z1N
xi1 a b c d e f g h i j Z1P Z1N k l m n vg VCM VDD VSS o p q coquad_int1
cwz1p z1p VSS 30f
cwz1n z1n VSS 30f
.ends coquad
