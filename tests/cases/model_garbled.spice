* model bench reader case: a capacitor value that is not a number
.subckt coquad_int1 XP XN ZP ZN VG VSS
X1 ZP VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
Cw1 ZP VSS 3o0f
.ends coquad_int1
