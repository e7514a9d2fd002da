mgtr_gm dc transfer: differential sweep at the input common mode of vcm and vcm +-30 mv, with the common-mode output current at vcm
.include ../../design/bias_mirror.spice
.include ../../design/cmfb_dda.spice
.include ../../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror

* drive: differential sweep on a common mode offset from vcm
vd vd 0 0
voff cmi vcm 0
einp inp cmi vd 0 0.5
einn inn cmi vd 0 -0.5

* outputs held at vcm, so the cell's own loop sees its reference and the
* short-circuit output current is read
ecm vref 0 vcm 0 1
vop outp vref 0
von outn vref 0

xdut inp inn outp outn vctl vctl vbn vbp vcm vdd 0 mgtr_gm

.control
op
let idd_ma = -i(vsup)*1e3
let vcm_v = v(vcm)
let vct_v = v(xdut.vct)
let tail_v = v(xdut.tail)
let vctl_v = v(vctl)
print idd_ma vcm_v vct_v tail_v vctl_v
if vct_v < 0.3
  echo "Error: the self-biased branch sits at zero current"
end

set wr_singlescale
set wr_vecnames
dc vd -1.2 1.2 0.002
let iout = i(vop) - i(von)
let icm = (i(vop) + i(von))/2
wrdata mgtr_gm_dc_cm0.dat iout
wrdata mgtr_gm_dc_cm0_common.dat icm
destroy all

alter voff dc = -0.03
dc vd -0.6 0.6 0.002
let iout = i(vop) - i(von)
wrdata mgtr_gm_dc_cmlo.dat iout
destroy all

alter voff dc = 0.03
dc vd -0.6 0.6 0.002
let iout = i(vop) - i(von)
wrdata mgtr_gm_dc_cmhi.dat iout
.endc
.end
