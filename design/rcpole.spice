.subckt rcpole inp inn rcp rcn code0 code1 code2 code3 code4 code5 vss wu=14.535 lu=14.535 nfix=8.34 wsw=12.5

* series resistors, 150 ohm per side
* two 300 ohm legs of the 5.73 um width in parallel, 58.8 ohm of each leg is the model's
* contact head, and l = 4.01 um sets the total at 27 c
xrp inp rcp vss sky130_fd_pr__res_high_po w=5.73 l=4.01 m=2
xrn inn rcn vss sky130_fd_pr__res_high_po w=5.73 l=4.01 m=2

* shunt bank, 0.42 pf unit
* nfix = 8.34 brings n0 to 10.7 units at tt with the gm1 input and wires on rcp and rcn
xbank rcp rcn code0 code1 code2 code3 code4 code5 vss capbank6 wu={wu} lu={lu} nfix={nfix} wsw={wsw}

.ends rcpole
