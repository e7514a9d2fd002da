.subckt bias_mirror ibias vbn vbp vcas vcm vdd vss

* input: low-voltage cascode, 4 um / 0.5 um per 50 ua unit
* vbn is the input node itself, so the bottom device sits near the tails' drain voltage
xmn1 xn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1 vbn vcas xn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
rwire_ibias ibias vbn 1

* cascode gate: quarter-width diode on one unit of current
xmv vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpv vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos reference, no cascode here: vcas comes from vbp, and a cascode on this
* branch would give the bias a second, zero-current state at power-up
xmn2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode reference: one main-pair device at its own current density over a
* resistor that stands for the drop across the degeneration and tail, so vcm follows
* the lvt threshold
xmcm vcm vcm vrep2 vss sky130_fd_pr__nfet_01v8_lvt w=3.57 l=0.31 ad=1.04 as=1.04 pd=8.3 ps=8.3
xrcm vrep2 vss vss sky130_fd_pr__res_high_po w=0.35 l=2.6 m=1
xpmcm vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* vbn decoupling; without it the supply ramp from zero can stop ngspice at ss_cold
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f

.ends bias_mirror
