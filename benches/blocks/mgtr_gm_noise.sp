mgtr_gm output noise current, inputs at vcm, outputs held near vcm
.include ../../design/bias_mirror.spice
.include ../../design/cmfb_dda.spice
.include ../../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror

* differential input shorted at vcm
vd vd 0 0 ac 1
einp inp vcm vd 0 0.5
einn inn vcm vd 0 -0.5

* 10 ohm noiseless sense resistors, against the cell's 6 kohm output resistance
ecm vref 0 vcm 0 1
rop outp vref 10 noisy=0
ron outn vref 10 noisy=0

xdut inp inn outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm

.control
op
let idd_ma = -i(vsup)*1e3
let vct_v = v(xdut.vct)
print idd_ma vct_v
if vct_v < 0.3
  echo "Error: the self-biased branch sits at zero current"
end

noise v(outp,outn) vd dec 20 1e6 1e9
setplot noise1
let in_cell = onoise_spectrum/10
set wr_singlescale
set wr_vecnames
wrdata mgtr_gm_noise.dat in_cell
.endc
.end
