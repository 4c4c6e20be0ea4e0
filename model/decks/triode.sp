COQUAD model block deck: conductance of the R1 and R2 triode pairs against gate voltage
.include @HEADER@

* halves as the netlist places them, drains held 1 mV either side of VCM
@R1@
@R2@

vg vg 0 1.3
vxp1 xp1 0 {@VCM@ + 0.5m}
vxn1 xn1 0 {@VCM@ - 0.5m}
vxp2 xp2 0 {@VCM@ + 0.5m}
vxn2 xn2 0 {@VCM@ - 0.5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0.9 1.7 2m
let g1 = (i(vxn1) - i(vxp1)) / 2m
let g2 = (i(vxn2) - i(vxp2)) / 2m
wrdata triode.txt g1 g2
.endc

.end
