.subckt cmfb_dda outp outn vcm vfb vbn vcas vdd vss

* sense pairs, lvt so the tails keep their cascode at vcm near 1 v
xm1 vdd outp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vfb vcm sa2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 vdd outn sb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vfb vcm sb2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration cuts the loop's transconductance to about 0.4 of the bare pairs,
* which puts the unity-gain point below the vctl pole at code 0
xrdega sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=6.5 m=1
xrdegb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=6.5 m=1

* cascoded tails, one bias unit under each input
xmc1 sa1 vcas ta1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 ta1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 sa2 vcas ta2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 ta2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 sb1 vcas tb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 sb2 vcas tb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output diode, mirrored by the loads at 1:12.5 per side
xmd vfb vfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

cwire_vfb vfb vss 5f

.ends cmfb_dda
