* The cells of bench response
* mgtr_gm, extracted by the project
* mgtr_gm
.subckt mgtr_gm inp inn outp outn vctl vfb vbn vbp vcm vdd vss
.ends mgtr_gm
.subckt bias_mirror ibias vbn vbp vcas vcm vdd vss
.ends bias_mirror
