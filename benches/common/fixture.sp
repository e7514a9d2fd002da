* supply, bench bias current, mixer load and code pins around the filter
vsup vdd 0 {vdd}
ibias vdd ibias 50u
cloadp outp 0 1p
cloadn outn 0 1p

* code pins through 1 kohm, sources named by bit weight
vcodew1 cs0 0 dc 0
vcodew2 cs1 0 dc 0
vcodew4 cs2 0 dc 0
vcodew8 cs3 0 dc 0
vcodew16 cs4 0 dc 0
vcodew32 cs5 0 dc 0
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k
rcode4 cs4 code4 1k
rcode5 cs5 code5 1k

* source: 50 ohm per side, common mode copied from vcm; the source resistors
* are noiseless because the noise figure excludes the source
ecm cmsrc 0 vcm 0 1
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

xdut inp inn outp outn code0 code1 code2 code3 code4 code5 ibias vcm vdd 0 tracker
