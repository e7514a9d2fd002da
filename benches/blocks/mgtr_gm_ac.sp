mgtr_gm ac: differential transadmittance, input and output admittance and the transadmittance's pull by the input common mode against frequency, outputs' common mode left to the cell's own loop
.include ../../design/bias_mirror.spice
.include ../../design/cmfb_dda.spice
.include ../../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror

* differential drive on a copy of vcm, each pin's current read through its own source
vd vd 0 dc 0 ac 0
ecmi cmc 0 vcm 0 1
vic cmi cmc dc 0 ac 0
einp inp_s cmi vd 0 0.5
einn inn_s cmi vd 0 -0.5
vip inp_s inp 0
vin inn_s inn 0

* outputs held differentially about a floating node, so that no common-mode current
* flows and the cell's own loop sets the outputs' common mode through its loads, which
* then carry the main pair's current as they do in the filter
vdo vdo 0 dc 0 ac 0
eop outp_s ocm vdo 0 0.5
eon outn_s ocm vdo 0 -0.5
vop outp outp_s 0
von outn outn_s 0

xdut inp inn outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm

.control
op
let idd_ma = -i(vsup)*1e3
let vcm_v = v(vcm)
let vct_v = v(xdut.vct)
let vls_v = v(xdut.vls)
let vtg_v = v(xdut.vtg)
let vctl_v = v(vctl)
let ocm_mv = 1000*(v(ocm) - v(vcm))
print idd_ma vcm_v vct_v vls_v vtg_v vctl_v ocm_mv
if abs(ocm_mv) > 30
  echo "Error: the outputs' common mode is more than 30 mV from vcm"
end
if vls_v < 0.3
  echo "Error: the secondary pair's gate-shift servo sits at zero"
end
if vtg_v < 0.3
  echo "Error: the main-pair tail gate sits at zero"
end

set wr_singlescale
set wr_vecnames

* forward: inputs driven at 1 v differential, outputs held; gm is the differential
* current delivered into the outputs, yin the differential current drawn from the inputs
alter vd ac = 1
ac dec 100 1e6 2e9
let gm_re = real(i(vop) - i(von))
let gm_im = imag(i(vop) - i(von))
let yin_re = real(i(vip) - i(vin))
let yin_im = imag(i(vip) - i(vin))
wrdata mgtr_gm_ac_forward.dat gm_re gm_im yin_re yin_im
meas ac gm10 find gm_re at=10e6
meas ac gm100_re find gm_re at=100e6
meas ac gm100_im find gm_im at=100e6
let gm10_ms = gm10*1e3
let gm100_ms = sqrt(gm100_re^2 + gm100_im^2)*1e3
let gm100_deg = 180/pi*atan(gm100_im/gm100_re)
print gm10_ms gm100_ms gm100_deg
destroy all
alter vd ac = 0

* reverse: outputs driven at 1 v differential, inputs held; yout is the differential
* current into the outputs, yrev the differential current drawn from the inputs
alter vdo ac = 1
ac dec 100 1e6 2e9
let yout_re = real(i(von) - i(vop))
let yout_im = imag(i(von) - i(vop))
let yrev_re = real(i(vip) - i(vin))
let yrev_im = imag(i(vip) - i(vin))
wrdata mgtr_gm_ac_reverse.dat yout_re yout_im yrev_re yrev_im
meas ac gout10 find yout_re at=10e6
meas ac bout10 find yout_im at=10e6
let gout10_us = gout10*1e6
let cout10_ff = bout10/(2*pi*10e6)*1e15
print gout10_us cout10_ff
destroy all
alter vdo ac = 0

* common mode: both inputs driven at 1 v on a differential offset either side of zero;
* the difference of the two differential currents over twice the offset is dg1/dvcm,
* with the servos' own filters in place, where the dc sweeps let them settle
let common_offset_v = 0.05
let below = -common_offset_v
print common_offset_v
alter vic ac = 1
alter vd dc = $&common_offset_v
ac dec 100 1e6 2e9
let ycm_re = real(i(vop) - i(von))
let ycm_im = imag(i(vop) - i(von))
wrdata mgtr_gm_ac_common_high.dat ycm_re ycm_im
destroy all
alter vd dc = $&below
ac dec 100 1e6 2e9
let ycm_re = real(i(vop) - i(von))
let ycm_im = imag(i(vop) - i(von))
wrdata mgtr_gm_ac_common_low.dat ycm_re ycm_im
.endc
.end
