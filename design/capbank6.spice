.subckt capbank6 p n code0 code1 code2 code3 code4 code5 vss wu=14.535 lu=14.535 nfix=10 wsw=12.5

* wu, lu and wsw in um, nfix in unit mims (fractions allowed)
* the 0.235 pf unit takes wu = lu = 10.835 and wsw = 7

* bits on p
* default unit is 431 ff of mim, 2.6 % over 420 ff to cover the residue of an off bit
xcp0 p bp0 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=1
xcp1 p bp1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=2
xcp2 p bp2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=4
xcp3 p bp3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=8
xcp4 p bp4 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=16
xcp5 p bp5 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=32
* 12.5 um of switch per unit holds ron*c near 26 ps on every bit
* drains counted as unshared fingers, so the off residue is an upper bound
* an off bottom plate rests at vss through its drain junction
xsp0 bp0 code0 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=1 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsp1 bp1 code1 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=2 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsp2 bp2 code2 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=4 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsp3 bp3 code3 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=8 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsp4 bp4 code4 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=16 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsp5 bp5 code5 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=32 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}

* bits on n, same sizes
xcn0 n bn0 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=1
xcn1 n bn1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=2
xcn2 n bn2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=4
xcn3 n bn3 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=8
xcn4 n bn4 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=16
xcn5 n bn5 sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=32
xsn0 bn0 code0 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=1 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsn1 bn1 code1 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=2 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsn2 bn2 code2 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=4 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsn3 bn3 code3 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=8 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsn4 bn4 code4 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=16 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsn5 bn5 code5 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 m=32 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}

* fixed part, split into equal squares no larger than the unit
xfp p vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(nfix/max(ceil(nfix),1)*(wu+0.15)*(lu+0.15))-0.15} l={sqrt(nfix/max(ceil(nfix),1)*(wu+0.15)*(lu+0.15))-0.15} m={max(ceil(nfix),1)}
xfn n vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(nfix/max(ceil(nfix),1)*(wu+0.15)*(lu+0.15))-0.15} l={sqrt(nfix/max(ceil(nfix),1)*(wu+0.15)*(lu+0.15))-0.15} m={max(ceil(nfix),1)}

.ends capbank6
