.subckt tracker inp inn outp outn code0 code1 code2 code3 code4 code5 ibias vcm vdd vss

xbias ibias vbn vbp vcas vcm vdd vss bias_mirror

* input pole: 150 ohm per side into the 0.42 pf bank
xpole inp inn rcp rcn code0 code1 code2 code3 code4 code5 vss rcpole

* node a: gm1 in, gfb out (inputs crossed)
xgm1 rcp rcn ap an vctla vfba vinta vbn vbp vcm vdd vss mgtr_gm
xgfb outn outp ap an vctla vfba vinta vbn vbp vcm vdd vss mgtr_gm
* fixed part: the cells and the capacitors to the load gates already bring n0 to 11.0 units
xca ap an code0 code1 code2 code3 code4 code5 vss capbank6 wu=10.835 lu=10.835 nfix=0.10 wsw=7

* node b: gm2 in, damping gd out (inputs crossed)
xgm2 ap an outp outn vctlb vfbb vintb vbn vbp vcm vdd vss mgtr_gm
xgd outn outp outp outn vctlb vfbb vintb vbn vbp vcm vdd vss mgtr_gm
* fixed part: the mixer load, the cells and the capacitors to the load gates make n0 11.7 units
xcb outp outn code0 code1 code2 code3 code4 code5 vss capbank6 wu=14.535 lu=14.535 nfix=0.3 wsw=12.5

* each node's two dda outputs reach its four load gates over one route
rwire_cma vfba vctla 2
rwire_cmb vfbb vctlb 2

* node to load gates, the fast part of each loop
* These capacitors belong to the loads: the cmfb bench breaks the route at the dda
* output and measures the dda's loop around them. Opened together with the dda, node a
* at code 0 is left unstable near 55 mhz, so the loop relies on them being there.
xcxap ap vctla sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=1
xcxan an vctla sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=1
xcxbp outp vctlb sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15 m=1
xcxbn outn vctlb sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15 m=1

* wire loads, estimated
cwire_rcp rcp vss 20f
cwire_rcn rcn vss 20f
cwire_ap ap vss 40f
cwire_an an vss 40f
cwire_outp outp vss 40f
cwire_outn outn vss 40f
cwire_vctla vctla vss 20f
cwire_vctlb vctlb vss 20f

.ends tracker
