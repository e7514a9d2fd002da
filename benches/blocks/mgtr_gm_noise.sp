mgtr_gm output noise current, inputs at vcm, outputs shorted differentially
.include ../../design/bias_mirror.spice
.include ../../design/cmfb_dda.spice
.include ../../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror

* differential input shorted at a copy of vcm, which the gate-shift sinks must not load
vd vd 0 0 ac 1
ecmi cmc 0 vcm 0 1
einp inp cmc vd 0 0.5
einn inn cmc vd 0 -0.5

* 10 ohm noiseless sense resistors, against the cell's 5 kohm output resistance
* They meet at a floating node, so the cell's own loop sets the outputs' common mode
* and the loads carry the main pair's current, and so their noise, as in the filter.
rop outp ocm 10 noisy=0
ron outn ocm 10 noisy=0

xdut inp inn outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm

.control
op
let idd_ma = -i(vsup)*1e3
let vct_v = v(xdut.vct)
let ocm_mv = 1000*(v(ocm) - v(vcm))
print idd_ma vct_v ocm_mv
if vct_v < 0.3
  echo "Error: the self-biased branch sits at zero current"
end
if abs(ocm_mv) > 30
  echo "Error: the outputs' common mode is more than 30 mV from vcm"
end

noise v(outp,outn) vd dec 20 1e6 1e9
setplot noise1
let in_cell = onoise_spectrum/10
set wr_singlescale
set wr_vecnames
wrdata mgtr_gm_noise.dat in_cell
.endc
.end
