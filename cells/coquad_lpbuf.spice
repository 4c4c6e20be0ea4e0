.subckt coquad_lpbuf INP INN OUTP OUTN FBP FBN VDD VSS IB

* bias
xbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, mirror unit
xsref sref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit into the sink reference
xsdio sref sref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of a sink, so each sink takes 10 uA

* p side
* The sinks take 10 uA of each 16 uA pair half ahead of the mirror, so the mirror runs at
* about 6 uA and its gm is a quarter of the pair's. Its threshold mismatch then reaches the
* input at a quarter while the device stays small and adds little capacitance at the diode.
* There are no cascodes: the pair drains sit on the mirror diode and on the output, both
* near VCM, so both halves keep about 0.4 V of vsd.
xtailp tailp IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 6.5 units, 32.5 uA, for gm against the feedback gate load
xinp mirp INP tailp tailp sky130_fd_pr__pfet_01v8_lvt w=600 l=2 ad=174 as=174 pd=1201 ps=1201 $ 1200 um2, 0.31 mV, weak inversion; Z2 takes the gate load
xfbp OUTP FBP tailp tailp sky130_fd_pr__pfet_01v8_lvt w=600 l=2 ad=174 as=174 pd=1201 ps=1201 $ matches xinp
xmirap mirp mirp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.24 mV at the input, diode near 0.58 V
xmirbp OUTP mirp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmirap
xskap mirp sref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ strong inversion, 0.05 mV at the input
xskbp OUTP sref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xskap

* n side
xtailn tailn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ as p side
xinn mirn INN tailn tailn sky130_fd_pr__pfet_01v8_lvt w=600 l=2 ad=174 as=174 pd=1201 ps=1201 $ as p side
xfbn OUTN FBN tailn tailn sky130_fd_pr__pfet_01v8_lvt w=600 l=2 ad=174 as=174 pd=1201 ps=1201 $ as p side
xmiran mirn mirn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as p side
xmirbn OUTN mirn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as p side
xskan mirn sref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as p side
xskbn OUTN sref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as p side

.ends coquad_lpbuf
