.subckt cmfb_dda outp outn vcm vfb vbn vdd vss

* output common mode
xrsp outp ocm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1
xrsn outn ocm vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1

* sense pair
xm1 d1 ocm s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xm2 d2 vcm s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xmt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78 mult=1 m=1

* mirrors of 1/1 um units, 32 units to a pair current
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xp2n nr d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xnr nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
xp1n ns d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xns ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

* first stage, half the pair's current onto vfb
xp1o vfb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
xnro vfb nr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16

* second stage, integrator on w
* The fixed sink under xm3 takes a quarter of the pair current, less than the first
* stage's range, so the first stage alone still pulls vfb the right way while w is
* wound up after power-up. xm3 is degenerated hard and the capacitor kept small, which
* lets w slew back fast at the same loop gain. The capacitor goes to vdd because w
* must follow the supply on the power-up ramp.
xp2w w d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xnsw w ns vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xcw w vdd sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 m=1
xr3 vdd s3 vss sky130_fd_pr__res_high_po w=0.35 l=34 m=1
xm3 vfb w s3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xnrx vfb nr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xnsx vfb ns vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

.ends cmfb_dda
