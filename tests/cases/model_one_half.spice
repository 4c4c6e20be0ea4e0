* model bench reader case: a triode resistor with one half missing
.subckt coquad_int2 XP XN ZP ZN VG VSS
xrp XP VG mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends coquad_int2
