.include ../cells/coquad.spice

xdut vdd 0 inp inn hpp hpn bpp bpn lpp lpn vref ibias code0 code1 code2 code3 code4 code5 vcm coquad

* 1 kohm source on each input
rsp sp inp 1k
rsn sn inn 1k

* code pins through 1 kohm
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rc5 c5 code5 1k

* next stage, 2 pF on every output
clhpp hpp 0 2p
clhpn hpn 0 2p
clbpp bpp 0 2p
clbpn bpn 0 2p
cllpp lpp 0 2p
cllpn lpn 0 2p
