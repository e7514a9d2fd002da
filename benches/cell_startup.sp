cell_startup: one transconductor connected as the damping cell, 10 us supply ramp from zero, settling of the output common mode and the secondary-pair servo (vls)
.include ../design/bias_mirror.spice
.include ../design/cmfb_dda.spice
.include ../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror
xdut outn outp outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm
cloadp outp 0 1p
cloadn outn 0 1p

.param tramp=10u
.param tzero={tramp*min(1.62, vdd)/vdd}
.csparam tzero={tzero}
.csparam tramp={tramp}

.control
* reference: the operating point at full supply
op
let idd_ma = -i(vsup)*1e3
let vls = v(xdut.vls)
print idd_ma vls
let vcm_op = v(vcm)
let vls_op = v(xdut.vls)
set vcm_op = "$&vcm_op"
set vls_op = "$&vls_op"
set t0 = "$&tzero"
let supply = @vsup[dc]
set supply = "$&supply"
let tstop = tramp + 4e-6
set tstop = "$&tstop"
let tfinal = tramp + 3.9e-6
set tfinal = "$&tfinal"

alter vsup pwl = [ 0 0 $&tramp $supply ]
tran 2n $tstop 0 2n
let cm = (v(outp) + v(outn))/2
let ls = v(xdut.vls)
meas tran cm_end find cm at=$tfinal
meas tran vcm_end find v(vcm) at=$tfinal
meas tran ls_end find ls at=$tfinal

* a stable wrong state prints no figure: output away from vcm, or the servo's sinks off
let off_state = 0
if abs(cm_end - vcm_end) > 0.05 or ls_end < 0.3
  let off_state = 1
end
if abs(vcm_end - $vcm_op) > 0.01 or abs(ls_end - $vls_op) > 0.01
  let off_state = 1
end

* settling: the last time each signal is more than 10 mv from its final value
let dev = abs(cm - cm_end)
meas tran ts_cm when dev=0.01 cross=last
let dev = abs(ls - ls_end)
meas tran ts_ls when dev=0.01 cross=last
let settle = ts_cm
if ts_ls > settle
  let settle = ts_ls
end
let settle_us = (settle - $t0)*1e6
if settle_us < 0
  let settle_us = 0
end

* a wrong end state is a failure of the cell, so its line does not start with "Error:",
* which would void the run instead of failing the row
if off_state > 0
  echo "no figure: the cell ends away from its operating point: output $&cm_end, vcm $&vcm_end, vls $&ls_end"
else
  echo "settle_us = $&settle_us"
end
.endc
.end
