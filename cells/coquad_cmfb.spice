.subckt coquad_cmfb ZP ZN VCM CMO VDD VSS IB

xpb IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA reference

* ZP against VCM
xta ta IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail, gm sets the cm error
xza cmd ZP ta ta sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for 0.5 V inputs
xra CMO VCM ta ta sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ZN against VCM
xtb tb IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzb cmd ZN tb tb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb CMO VCM tb tb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output diode, mirrored 2:1 into each Z sink of the conveyor
xd CMO CMO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at balance; lvt leaves the pairs 0.3 V at ss_cold
xdd cmd cmd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal drain voltage on the Z side, so no systematic offset

.ends coquad_cmfb
