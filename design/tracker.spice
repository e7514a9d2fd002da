.subckt tracker inp inn outp outn code0 code1 code2 code3 code4 code5 ibias vcm vdd vss

xbias ibias vbn vbp vcas vcm vdd vss bias_mirror

* input pole: 150 ohm per side into the 0.42 pf bank
xpole inp inn rcp rcn code0 code1 code2 code3 code4 code5 vss rcpole

* node a: gm1 in, gfb out (inputs crossed)
xgm1 rcp rcn ap an vctla vfba vbn vbp vcm vdd vss mgtr_gm
xgfb outn outp ap an vctla vfba vbn vbp vcm vdd vss mgtr_gm
* fixed part: the cells and the capacitors to the load gates already bring n0 to 10.1 units
xca ap an code0 code1 code2 code3 code4 code5 vss capbank6 wu=10.835 lu=10.835 nfix=0.10 wsw=7

* node b: gm2 in, damping gd out (inputs crossed)
xgm2 ap an outp outn vctlb vfbb vbn vbp vcm vdd vss mgtr_gm
xgd outn outp outp outn vctlb vfbb vbn vbp vcm vdd vss mgtr_gm
* fixed part: the mixer load, the cells and the capacitors to the load gates make n0 10.2 units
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

* cross-node cancellation
* The cells pass common mode with nearly their full Gm, so node a and node b form a
* regenerative common-mode loop through gm2 and gfb. Each node's common mode, sensed by
* two capacitors into a cascoded pfet diode, is mirrored 8:1 onto the other node's load
* gates against the cell that couples them. The diode current and the sink under the
* mirror come from the same vnc, so both turn on together on the power-up ramp.
xcsb1 outp xsb sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 m=1
xcsb2 outn xsb sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 m=1
xpdb zdb xsb vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.62 as=1.62 pd=11.78 ps=11.78 mult=1 m=1
xpkb xsb vss zdb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xnbb xsb vnc vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16
xpob ycb xsb vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.62 as=1.62 pd=11.78 ps=11.78 mult=8 m=8
xpcb vctla vss ycb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xncb vctla vnc vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=128 m=128
xcsa1 ap xsa sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 m=1
xcsa2 an xsa sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 m=1
xpda zda xsa vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.62 as=1.62 pd=11.78 ps=11.78 mult=1 m=1
xpka xsa vss zda vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xnba xsa vnc vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16
xpoa yca xsa vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.62 as=1.62 pd=11.78 ps=11.78 mult=8 m=8
xpca vctlb vss yca vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xnca vctlb vnc vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=128 m=128

* sink gate, low overdrive
* the sinks must stay saturated with the load gates near 0.22 v at ss_cold
xpv3 vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.78 ps=11.78 mult=1 m=1
xnv2 vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16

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
