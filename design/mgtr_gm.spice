.subckt mgtr_gm inp inn outp outn vctl vfb vint vbn vbp vcm vdd vss

* main pair, lvt for headroom at vcm near 0.93 v
xmt1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=5.18 l=0.31 ad=0.75 as=0.75 pd=10.94 ps=10.94 mult=22 m=22
xmt2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=5.18 l=0.31 ad=0.75 as=0.75 pd=10.94 ps=10.94 mult=22 m=22

* 95 ohm from each source to the shared tail, four strips; the secondary pair
* cancels what this light degeneration leaves of the pair's g3
xrdp sp tail vss sky130_fd_pr__res_high_po w=2.85 l=2.08 m=4
xrdn sn tail vss sky130_fd_pr__res_high_po w=2.85 l=2.08 m=4

* tail, in triode, so that the pair can carry the peaks beyond its idle current;
* its gate is the replica's vtg low-passed by xrtg below
xmtail tail tgm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.73 as=0.73 pd=10.58 ps=10.58 mult=64 m=64

* secondary pair near threshold, regular vt, its gate shifted about 0.3 v below
* the input common mode; its positive g3 takes the main pair's peaks
xst1 outn g1 sst1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xst2 outp g2 sst2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1

* control transistors in triode, about 150 ohm; more degeneration takes the
* secondary pair's g3 down (l = 0.5 um takes 40 % off it at tt)
xct1 sst1 vct vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xct2 sst2 vct vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xpct vct vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* secondary gates: the input shifted down over 5.1 kohm by the sinks, bypassed for
* speed; the two 150 kohm legs give the gates' common mode to the replica
xrsp inp g1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2 m=1
xrsn inn g2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2 m=1
xcsp inp g1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xcsn inn g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xrgp g1 gcm vss sky130_fd_pr__res_high_po w=0.35 l=150 m=1
xrgn g2 gcm vss sky130_fd_pr__res_high_po w=0.35 l=150 m=1
xskp g1 vls vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 mult=1 m=1
xskn g2 vls vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 mult=1 m=1

* secondary-pair servo: a full-size replica on the gates' common mode, its current
* mirrored onto vls against a 5 ua sink, so the pair idles at the replica's current
* at every corner and input common mode
xsr xd gcm ssr vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xcr ssr vct vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xpd xd xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.5 ad=0.54 as=0.54 pd=4.28 ps=4.28 mult=1 m=1
xpm vls xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.5 ad=0.54 as=0.54 pd=4.28 ps=4.28 mult=1 m=1
xnref vls vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xcls vls vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* loads, all on vctl so that the common-mode loop has the range to pull a node out of
* a low state; 0.5 um long so that vctl carries about a third of the gate capacitance
* of 1 um loads and the loop holds the output's common mode at the 5 mhz beat
xml1 outp vctl lp vdd sky130_fd_pr__pfet_01v8 w=4.94 l=0.5 ad=0.72 as=0.72 pd=10.46 ps=10.46 mult=48 m=48
xml2 outn vctl ln vdd sky130_fd_pr__pfet_01v8 w=4.94 l=0.5 ad=0.72 as=0.72 pd=10.46 ps=10.46 mult=48 m=48
xrlp vdd lp vss sky130_fd_pr__res_high_po w=5.73 l=0.51 mult=2 m=2
xrln vdd ln vss sky130_fd_pr__res_high_po w=5.73 l=0.51 mult=2 m=2

* common-mode feedback; the dda's output current drives the load gates directly
xcmfb outp outn vcm vfb vint vbn vdd vss cmfb_dda

* the cell's own input common mode
xri1 inp icm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1
xri2 inn icm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1

* main-pair servo: a 1/32 replica of one half on icm, fed from the bias mirror and
* closed through its tail's gate, sets vtg, so the pair's current follows the mirror
* at every corner and input common mode
xmr vtg icm smr vss sky130_fd_pr__nfet_01v8_lvt w=3.56 l=0.31 ad=1.03 as=1.03 pd=7.7 ps=7.7 mult=1 m=1
xrr smr tr vss sky130_fd_pr__res_high_po w=0.35 l=2.07 m=1
xtr tr vtg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.73 as=0.73 pd=10.58 ps=10.58 mult=1 m=1
xpmr vtg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.5 ad=1.8 as=1.8 pd=13.98 ps=13.98 mult=1 m=1

* the servo reaches the main tail through 200 kohm and the tail's own gate
* capacitance, about 0.5 mhz: a servo that follows the input's common mode at the
* two-tone beat takes the common-mode damping of the cells off the output node
xrtg vtg tgm vss sky130_fd_pr__res_high_po w=0.35 l=216 m=1

.ends mgtr_gm
