mgtr_gm alone: gm, dc transfer, noise and current
.include ../../design/bias_mirror.spice
.include ../../design/cmfb_dda.spice
.include ../../design/mgtr_gm.spice

vdd vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror

* differential drive around a copy of vcm, which the gate-shift sinks must not load
vd vd 0 0 ac 1
ecmi cmc 0 vcm 0 1
einp inp cmc vd 0 0.5
einn inn cmc vd 0 -0.5

* outputs shorted differentially through noiseless resistors to a floating node, so
* the cell's own loop sets their common mode and the loads carry the main pair's current
vop outp_i ocm 0
von outn_i ocm 0
rop outp outp_i 100 noisy=0
ron outn outn_i 100 noisy=0

xdut inp inn outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm

.control
set num_threads=1
set wr_singlescale
op
let idd = -i(vdd)
print idd v(vcm) v(vbn) v(vbp) v(vcas) v(vctl) v(xdut.vct) v(xdut.tail) v(outp) v(outn)
print @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xst1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
dc vd -0.6 0.6 0.005
let iout = i(vop) - i(von)
let gm = deriv(iout)/1
wrdata mgtr_gm_dc.txt iout gm
meas dc gm0 find gm at=0
meas dc gm_p3 find gm at=0.3
meas dc iout_p54 find iout at=0.54
noise v(outp,outn) vd lin 1 10meg 10meg
setplot noise1
let vn10_nv = inoise_spectrum*1e9
print vn10_nv
.endc
.end
