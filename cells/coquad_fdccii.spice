.subckt coquad_fdccii YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN CMC VDD VSS IB

* bias from the 5 uA drawn out of IB
xpb IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps IB above 0.5 V at ss_cold
xpn vbn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the sink diode
xnb vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ density of the 15 uA fold sinks
xpc vbc IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
xnc vbc vbc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode sets cascode gates near 0.75 V

* side p: folded-cascode differential-difference amplifier
xtp1 tp1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail, pair (YA, XS)
xtp2 tp2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail, pair (YC, YB)
xp1a fpa YAP tp1 tp1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for the 0.5 V common mode
xp1b fpb XSP tp1 tp1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2a fpa YCP tp2 tp2 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to (YA, XS) so YC - YB has the same gain
xp2b fpb YBP tp2 tp2 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfpa fpa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 uA, 5 uA left for the cascode branch
xfpb fpb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa cpa vbc fpa VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb op vbc fpb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa cpa cpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a fast mirror pole
xmpb op cpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccp op VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dominant pole, sized with the HP buffer on X1

* side p: class-A follower onto X, its drain current copied to Z
xsfp sp op XP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for a low X impedance in both modes
xsdp sp sp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ senses the follower current
xszp ZP sp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Z copy
xixp XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ 5 uA class-A sink
xczp ZP CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ whole 5 uA Z sink under cm control, for loop gain

* side n
xtn1 tn1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn2 tn2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1a fna YAN tn1 tn1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1b fnb XSN tn1 tn1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2a fna YCN tn2 tn2 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2b fnb YBN tn2 tn2 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfna fna vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb fnb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcna cna vbc fna VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnb on vbc fnb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmna cna cna VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb on cna VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccn on VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsfn sn on XN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsdn sn sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xszn ZN sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xixn XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.33 l=4 ad=0.386 as=0.386 pd=3.24 ps=3.24
xczn ZN CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends coquad_fdccii
