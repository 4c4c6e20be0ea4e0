.subckt coquad VDD VSS INP INN HPP HPN BPP BPN LPP LPN VREF IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VCM

* first integrator: HP = IN - BP - LP across R1, BP on C1
xi1 INP z1p z2n INN z1n z2p x1p x1n x1p x1n z1p z1n xcm1 xcm1 cm1 cm1 vg VCM VDD VSS if1 ic1 ix1 coquad_int1

* second integrator: BP across R2, LP on C2
xi2 z1p VCM VCM z1n VCM VCM x2p x2n x2p x2n z2p z2n xcm2 xcm2 cm2 cm2 vg VCM VDD VSS if2 ic2 ix2 coquad_int2

* outputs
xhp x1p x1n HPP HPN HPP HPN VDD VSS ihp coquad_obuf
xbp z1p z1n BPP BPN BPP BPN VDD VSS ibp coquad_obuf
xlp z2p z2n LPP LPN LPP LPN VDD VSS ilp coquad_lpbuf

* tuning and bias
xdac VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 vg VCM VDD VSS coquad_dac
xbias IBIAS if1 if2 ic1 ic2 ix1 ix2 ihp ibp ilp VDD VSS coquad_bias

* estimated wire load between blocks
cwz1p z1p VSS 30f
cwz1n z1n VSS 30f
cwz2p z2p VSS 30f
cwz2n z2n VSS 30f
cwx1p x1p VSS 20f
cwx1n x1n VSS 20f
cwvg vg VSS 40f
cwvcm VCM VSS 60f

.ends coquad
