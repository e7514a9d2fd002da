.subckt pair inp inn outp outn bias vdd vss

* input pair on a shared tail
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ mult=4 m=4
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l = 1 m=2 $ two fingers
xrt tail vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* loads
xload outp outn vdd vss load
.ends pair
