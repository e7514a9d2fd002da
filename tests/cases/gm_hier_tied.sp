** mgtr_gm schematic netlist for the net tie tests
.subckt mgtr_pair inp inn outp outn vct vss
* the tail gate is named vct here too
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 tail vct vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt mgtr_bias vref vct vss vctl=0.6
XM1 vct vct vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
R1 vref vct {vctl*10k}
.ends

.subckt mgtr_gm inp inn outp outn vbias vct vdd vss vctl=0.6
xmain inp inn outp outn vbias vss mgtr_pair
xsec inp inn outp outn vss vss mgtr_pair $ secondary pair, vct sets its tail
xsb vct2
+ vss vss mgtr_bias vctl={vctl}
* vct in a comment line
cdec vss vss 10f ; vct decoupling
rdecoy vct2 vct_x r=1k
Vct vct_x 0 dc 0.6
.ends mgtr_gm

.subckt top inp inn outp outn vbias vdd vss
x1 inp inn outp outn vbias vct vdd vss mgtr_gm
vbct vct vss 0.6
.ends
