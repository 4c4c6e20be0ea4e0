.subckt coquad_int1 YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN XCMO XCMC CMO CMC VG VCM VDD VSS IBF IBC IBX

xf YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN XCMC CMC VDD VSS IBF coquad_fdccii
xcz ZP ZN VCM CMO VDD VSS IBC coquad_cmfb
xcx XP XN VCM XCMO VDD VSS IBX coquad_cmfb

* R1, halves mirrored about mid so both ends see the same junctions
xrp XP VG mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2.73 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one half of R1, set by VG through the trim
xrn XN VG mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2.73 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 units of 1.25 pF per side, bottom plate on VSS
xcp0 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp1 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp2 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp3 ZP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn0 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn1 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn2 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcn3 ZN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

.ends coquad_int1
