offset: one transconductor in unity feedback, as the damping cell is connected, untrimmed output offset
.include ../design/bias_mirror.spice
.include ../design/cmfb_dda.spice
.include ../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror
xdut outn outp outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm
cloadp outp 0 1p
cloadn outn 0 1p

.control
op
let idd_ma = -i(vsup)*1e3
let vct = v(xdut.vct)
print idd_ma vct
if vct < 0.3
  echo "Error: the self-biased branch sits at zero current"
end
let vos_mv = (v(outp) - v(outn))*1e3
print vos_mv
.endc
.end
