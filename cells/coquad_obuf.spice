.subckt coquad_obuf INP INN OUTP OUTN FBP FBN VDD VSS IB

* bias
xbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA at vsg 0.7 to 0.9 V, mirror unit
xnbias nbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/16 of IB, 0.3 uA
xnbdio nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference for the cascode bias sinks

* p side
* The cascode gates ride one diode drop below the tail, so the pair keeps a fixed
* vsd while the input swings, and the common mode stays out of the output. The
* pair and cascode bodies sit on the tail to bootstrap the input capacitance.
xtailp tailp IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52.5 l=2 ad=15.225 as=15.225 pd=105.58 ps=105.58 $ 6.56 units, 33 uA, for the HP gain at 10 MHz
xinp d1p INP tailp tailp sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion for gm; 160 um2 loaded X1 enough to leave its loop 53 deg at code 0
xfbp d2p FBP tailp tailp sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xinp
xcasap mirp casp d1p tailp sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide for low vsg, so the pair keeps about 0.2 V of vsd
xcasbp OUTP casp d2p tailp sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches xcasap
xcasdp casp casp tailp tailp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20x the cascode current density puts 0.2 V across the pair
xcassp casp nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA, runs from IB alone so the cascodes cannot start off
xmirap mirp mirp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide lvt keeps the diode near 0.52 V for cascode headroom, l=4 for gain
xmirbp OUTP mirp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xmirap
xccap d1p tailp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ second pole, about 63 deg margin and a flat response to 10 MHz
xccbp d2p tailp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches xccap

* n side
xtailn tailn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52.5 l=2 ad=15.225 as=15.225 pd=105.58 ps=105.58 $ as p side
xinn d1n INN tailn tailn sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as p side
xfbn d2n FBN tailn tailn sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as p side
xcasan mirn casn d1n tailn sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as p side
xcasbn OUTN casn d2n tailn sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as p side
xcasdn casn casn tailn tailn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as p side
xcassn casn nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as p side
xmiran mirn mirn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as p side
xmirbn OUTN mirn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as p side
xccan d1n tailn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ as p side
xccbn d2n tailn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ as p side

.ends coquad_obuf
