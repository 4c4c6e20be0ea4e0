.subckt coquad_fdccii YAP YBP YCP YAN YBN YCN XP XN XSP XSN ZP ZN XCMC CMC VDD VSS IB

* bias from the 5 uA drawn out of IB
xpb IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps IB above 0.6 V at ss_cold, 100 um2 for the ratio of every bias branch
xpn1 vbn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpn2 vbn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc vbc IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
xnc vbc vbc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode gates near 0.95 V, folds near 0.38 V

* nmos reference, cascoded so its units sit at the fold voltage like the sinks they set
xkn vbn vbc nref VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold cascode density
xnb1 nref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nmos unit, 2.5 uA, 36 um2
xnb2 nref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb3 nref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb4 nref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos reference for loads and sources
* Its cascode gate on nref puts the units near 0.75 V of source-drain voltage, between
* the loads and the follower sources, because l=12 still moves 2 % per volt.
xkm vbp vbc mref VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp1 mref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnp2 mref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnp3 mref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnp4 mref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp vbp nref pref VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pmos unit, 2.5 uA, 120 um2
xpp2 pref vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp3 pref vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp4 pref vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail reference, built from the tail unit itself
xkt vbt vbc tref VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt1 tref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt2 tref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt3 tref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt4 tref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xku vbt nref uref VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt1 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38 $ tail unit, 1.25 uA, 228 um2; long for the gm match of the (YA, XS) tails, wide to keep the 8/14 overdrive for room at ss, -40 C
xpt2 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xpt3 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xpt4 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xpt5 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xpt6 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xpt7 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xpt8 uref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38

* tails, 10 uA each
* Eight units give the (YAP, XSP) and (YAN, XSN) tails 0.2 % sigma against each other,
* which sets the CMRR: a common-mode input reaches X only through their gm difference.
xtap1 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap2 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap3 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap4 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap5 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap6 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap7 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtap8 tap vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp1 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp2 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp3 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp4 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp5 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp6 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp7 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcp8 tcp vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan1 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan2 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan3 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan4 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan5 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan6 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan7 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtan8 tan vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn1 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn2 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn3 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn4 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn5 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn6 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn7 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38
xtcn8 tcn vbt VDD VDD sky130_fd_pr__pfet_01v8 w=11.4 l=20 ad=3.306 as=3.306 pd=23.38 ps=23.38

* input pairs, drains summed crosswise: fa takes the YAP, YCP, XSN and YBN sides
* Three 100 um2 units a device is as much gate as the X node takes. Each pair's tail is
* its own, so (YA, XS) still bootstraps its gates, and bodies sit on the tails.
xiap1 fa YAP tap tap sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xiap2 fa YAP tap tap sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xiap3 fa YAP tap tap sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xisp1 fb XSP tap tap sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xisp2 fb XSP tap tap sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xisp3 fb XSP tap tap sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xicp1 fa YCP tcp tcp sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as (YA, XS), so YC - YB has the same gain
xicp2 fa YCP tcp tcp sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xicp3 fa YCP tcp tcp sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xibp1 fb YBP tcp tcp sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xibp2 fb YBP tcp tcp sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xibp3 fb YBP tcp tcp sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xian1 fb YAN tan tan sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xian2 fb YAN tan tan sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xian3 fb YAN tan tan sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xisn1 fa XSN tan tan sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xisn2 fa XSN tan tan sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xisn3 fa XSN tan tan sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xicn1 fb YCN tcn tcn sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xicn2 fb YCN tcn tcn sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xicn3 fb YCN tcn tcn sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xibn1 fa YBN tcn tcn sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xibn2 fa YBN tcn tcn sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xibn3 fa YBN tcn tcn sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fold sinks, 30 uA: ten fixed units and two under X common-mode control
* The controlled units sit under a self cascode like the CMFB output diode, so both see
* the same drain voltage and the X common mode carries no systematic error.
xfa1 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa2 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa3 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa4 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa5 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa6 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa7 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa8 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa9 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfa10 fa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkga fa XCMC ga VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the CMFB's stack top, for half its current
xga1 ga XCMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB output unit, small to keep the X common-mode loop fast
xga2 ga XCMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb2 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb3 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb4 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb5 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb6 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb7 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb8 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb9 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfb10 fb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkgb fb XCMC gb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgb1 gb XCMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb2 gb XCMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes and loads, 10 uA; op drives XP, on drives XN
xka on vbc fa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, fold pole near 150 MHz
xkb op vbc fb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xla1 on vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla2 on vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla3 on vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla4 on vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb1 op vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb2 op vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb3 op vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb4 op vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcomp_p op cop VSS sky130_fd_pr__res_high_po w=0.69 l=31 $ 14.8 kohm, zero near 19 MHz; a 0.85 pF capacitor alone left 56 deg at ff, 85 C, 1.89 V
xrcomp_n on con VSS sky130_fd_pr__res_high_po w=0.69 l=31
xcomp_p cop VSS sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 $ 0.56 pF dominant pole; more capacitance or resistance costs HP gain at 10 MHz with high passives
xcomp_n con VSS sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6

* side p: follower onto XP, class-A sink, folded copy of its drain current to ZP
* The sense diode carries xsp minus the follower current, 5 uA at rest, and its nmos
* copy takes the same from ZP while xzp restores it. An nmos copy matches three times
* better than the lvt pmos that the headroom of a direct drain sense would need.
xfop sp op XP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for a low X impedance in both modes
xxp1 XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84 $ 15 uA class-A sink, raised from 5 uA for the X margin at fast and hot; l=20 for the Z current match, w set so that the copy keeps its 5 uA, because a long unit carries more than its 3/12 reference at the same w/l and the copy current sets its lag
xxp2 XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxp3 XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxp4 XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxp5 XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxp6 XP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xsp1 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92 $ 20 uA, the sink plus 5 uA of standing copy current; longest l at the unit's w/l, for the Z current match
xsp2 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsp3 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsp4 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsp5 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsp6 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsp7 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsp8 sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xdp1 sp sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy unit, 1.25 uA; 3/12 units lagged enough to peak BP at 1.5 and fail the trim fit at tt
xdp2 sp sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp3 sp sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp4 sp sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp1 ZP sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 ZP sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 ZP sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp4 ZP sp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzp1 ZP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92 $ 10 uA, the standing copy plus the Z common-mode sink; as the follower sources
xzp2 ZP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xzp3 ZP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xzp4 ZP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xkzp ZP CMC mp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 mp CMC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 7.5 times the CMFB output unit's area, w for its current so the Z CMFB keeps its range; on a Z node, so only the Z common-mode loop pays
xmp2 mp CMC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* side n
xfon sn on XN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xxn1 XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxn2 XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxn3 XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxn4 XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxn5 XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xxn6 XN vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.63 l=20 ad=1.343 as=1.343 pd=9.84 ps=9.84
xsn1 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn2 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn3 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn4 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn5 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn6 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn7 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xsn8 sn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xdn1 sn sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 sn sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 sn sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn4 sn sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn1 ZN sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 ZN sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn3 ZN sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn4 ZN sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzn1 ZN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xzn2 ZN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xzn3 ZN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xzn4 ZN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16.67 l=20 ad=4.834 as=4.834 pd=33.92 ps=33.92
xkzn ZN CMC mn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 mn CMC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 mn CMC VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends coquad_fdccii
