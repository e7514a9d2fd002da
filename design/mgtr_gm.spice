.subckt mgtr_gm inp inn outp outn vctl vfb vbn vbp vcas vcm vdd vss

* main pair, lvt for headroom at ss_cold
xmt1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, 24 bias units at l = 0.5 so it stays saturated near 0.15 v
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* secondary pair, pseudo-differential, each with its control transistor
xst1 outn inp sst1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xst2 outp inn sst2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xct1 sst1 vct vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xct2 sst2 vct vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads, all under common-mode control so the loop can pull either node out of
* the state where node a sits low and the output high
xml1 outp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xml2 outn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* common-mode feedback
xcmfb outp outn vcm vfb vbn vcas vdd vss cmfb_dda

* self-biasing branch for vct: a replica of one secondary half at 1/16 width
* mirrored back into its own control gate, which also has a stable zero state
xsr nsb vcm ssr vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcr ssr vct vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsb1 nsb nsb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsb2 vct nsb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long diode puts vct well above threshold, so the control transistors sit in triode
xnsb vct vct vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up: while vct is low, xsu pulls nsb down and the loop leaves zero current
xsup nsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsus nsu vct vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu nsb nsu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_tail tail vss 10f
cwire_vct vct vss 10f

.ends mgtr_gm
