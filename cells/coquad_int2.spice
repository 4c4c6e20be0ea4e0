.subckt coquad_int2 YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN XCMO XCMC CMO CMC VG VCM VDD VSS IBF IBC IBX

xf YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN XCMC CMC VDD VSS IBF coquad_fdccii
xcz ZP ZN VCM CMO VDD VSS IBC coquad_cmfb
xcx XP XN VCM XCMO VDD VSS IBX coquad_cmfb

* R2, halves mirrored about mid so both ends see the same junctions
xrp XP VG mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 47 % above R1, which puts Q after trim near 0.69 with the follower and copy lag and the drawn C1; at l=3.8, 3.9 and 4.2 the model bench refused its fit of code 48 at ff_cold on the drawn core
xrn XN VG mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 8 units of 1.25 pF per side, bottom plate on VSS
xcp0 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp1 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp2 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp3 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp4 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp5 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp6 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp7 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn0 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn1 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn2 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn3 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn4 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn5 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn6 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn7 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* estimated wire load
cwxp XP VSS 10f
cwxn XN VSS 10f
cwzp ZP VSS 20f
cwzn ZN VSS 20f

.ends coquad_int2
