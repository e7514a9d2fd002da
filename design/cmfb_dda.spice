.subckt cmfb_dda outp outn vcm vfb vint vbn vdd vss

* sense pairs, outp and outn each against vcm, summed at d1 and d2
* The tails are split with the degeneration between the sources, so it drops no dc
* voltage at the low-supply corners. Each pair stays linear beyond node a's peak of
* 0.27 V per side, because the sense gates sit on the filter nodes and their
* capacitance changes as a pair steers.
xm1p d1 outp s1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xm2p d2 vcm s2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xm1n d1 outn s1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xm2n d2 vcm s2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xrdgp s1p s2p vss sky130_fd_pr__res_high_po w=0.35 l=26 m=1
xrdgn s1n s2n vss sky130_fd_pr__res_high_po w=0.35 l=26 m=1

* tails long for matching, because their mismatch appears across the degeneration
xt1p s1p vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xt2p s2p vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xt1n s1n vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xt2n s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

* mirrors of 4/2 um fingers, 16 to the current of one side
* A mirror error returns at the input multiplied by the pairs' linear range, so the
* fingers are large and long.
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
xp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
xp2n nr d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
xnr nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
xp1n ns d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xns ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4

* first stage, half of one side's current onto vfb
xp1o vfb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xnro vfb nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8

* second stage, integrator on vint, which the top level joins for both cells of a node
* The fixed sink under xm3 takes a quarter of one side's current, less than the first
* stage's range, so the first stage alone still pulls vfb the right way while vint is
* wound up after power-up. xm3 is degenerated hard, which lets vint slew back fast at
* the same loop gain. The capacitor goes to vdd because vint must follow the supply on
* the power-up ramp.
xp2w vint d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xnsw vint ns vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xcw vint vdd sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6 m=1
xr3 vdd s3 vss sky130_fd_pr__res_high_po w=0.35 l=34 m=1
xm3 vfb vint s3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xnrx vfb nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xnsx vfb ns vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.ends cmfb_dda
