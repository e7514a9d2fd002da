.subckt load outp outn vdd vss
xp1 outp cm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 mult=8 m=8
xp2 outn cm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 mult=8
xr1 outp cm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1
xr2 cm outn vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1
xc cm vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
.ends load
