.subckt mgtr_gm inp inn outp outn vctl vfb vbn vbp vcm vdd vss

* main pair, lvt for headroom at vcm near 0.92 v
xmt1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=5.18 l=0.31 ad=0.75 as=0.75 pd=10.94 ps=10.94 mult=6 m=6
xmt2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=5.18 l=0.31 ad=0.75 as=0.75 pd=10.94 ps=10.94 mult=6 m=6

* 324 ohm from each source to the shared tail
xrdp sp tail vss sky130_fd_pr__res_high_po w=2.85 l=1.59 m=1
xrdn sn tail vss sky130_fd_pr__res_high_po w=2.85 l=1.59 m=1

* tail, in triode, so that the pair can carry the peaks beyond its idle current;
* its gate comes from the main-pair replica below
xmtail tail vtg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.73 as=0.73 pd=10.58 ps=10.58 mult=64 m=64

* secondary pair with its control transistors, which sit in deep triode
xst1 outn inp sst1 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.45 ad=0.62 as=0.62 pd=9.18 ps=9.18 mult=4 m=4
xst2 outp inn sst2 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.45 ad=0.62 as=0.62 pd=9.18 ps=9.18 mult=4 m=4
xct1 sst1 vct vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=0.62 as=0.62 pd=9.18 ps=9.18 mult=16 m=16
xct2 sst2 vct vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=0.62 as=0.62 pd=9.18 ps=9.18 mult=16 m=16

* loads, all on vctl so that the common-mode loop has the range to pull a node out of
* a low state. The 34 ohm of degeneration lowers their noise; at 51 ohm the load gates
* sit too low for the sinks on vctl at ss_cold.
xml1 outp vctl lp vdd sky130_fd_pr__pfet_01v8 w=4.94 l=1 ad=0.72 as=0.72 pd=10.46 ps=10.46 mult=84 m=84
xml2 outn vctl ln vdd sky130_fd_pr__pfet_01v8 w=4.94 l=1 ad=0.72 as=0.72 pd=10.46 ps=10.46 mult=84 m=84
xrlp vdd lp vss sky130_fd_pr__res_high_po w=5.73 l=0.51 mult=3 m=3
xrln vdd ln vss sky130_fd_pr__res_high_po w=5.73 l=0.51 mult=3 m=3

* common-mode feedback; the dda's output current drives the load gates directly
xcmfb outp outn vcm vfb vbn vdd vss cmfb_dda

* the cell's own input common mode
xri1 inp icm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1
xri2 inn icm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1

* main-pair servo: a 1/16 replica of one half on icm, fed from the bias mirror and
* closed through its tail's gate, sets vtg, so the pair's current follows the mirror
* at every corner and input common mode
xmr vtg icm smr vss sky130_fd_pr__nfet_01v8_lvt w=1.94 l=0.31 ad=0.56 as=0.56 pd=4.46 ps=4.46 mult=1 m=1
xrr smr tr vss sky130_fd_pr__res_high_po w=0.35 l=4.3 m=1
xtr tr vtg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.73 as=0.73 pd=10.58 ps=10.58 mult=2 m=2
xpmr vtg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.5 ad=1.42 as=1.42 pd=10.78 ps=10.78 mult=1 m=1

* self-bias of the control gates: a 1/16 replica of one secondary half on icm feeds
* the diode nsb, mirrored into the long diode that makes vct; the loop has a stable
* zero state
xsr nsb icm ssr vss sky130_fd_pr__nfet_01v8_lvt w=1.08 l=0.45 ad=0.31 as=0.31 pd=2.74 ps=2.74 mult=1 m=1
xcr ssr vct vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=0.62 as=0.62 pd=9.18 ps=9.18 mult=1 m=1
xpsb1 nsb nsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xpsb2 vct nsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xnsb vct vct vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* start-up: while vct is low, xsu pulls nsb down and the loop leaves zero current
xsup nsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xsus nsu vct vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xsu nsb nsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

.ends mgtr_gm
