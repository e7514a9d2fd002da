rcpole output noise current into a short, source side through noiseless 50 ohm
.include ../../design/capbank6.spice
.include ../../design/rcpole.spice

vsup vdd 0 {vdd}
vs vs 0 0 ac 1
rsp vs inp 50 noisy=0
rsn 0 inn 50 noisy=0

* 0.1 ohm noiseless sense resistors short the pole node
rop rcp 0 0.1 noisy=0
ron rcn 0 0.1 noisy=0

xpole inp inn rcp rcn 0 0 0 0 0 0 0 rcpole

.control
noise v(rcp,rcn) vs dec 20 1e6 1e9
setplot noise1
let in_pole = onoise_spectrum/0.1
set wr_singlescale
set wr_vecnames
wrdata rcpole_noise.dat in_pole
.endc
.end
