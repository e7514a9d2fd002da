twotone: 45 and 50 mhz at -12 dbm each from 100 ohm, 100 mhz code
.include ../design/tracker.spice
.include common/fixture.sp
.include common/find_code.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp

* -12 dbm available from 100 ohm is 0.2247 v open-circuit per tone, half per side
vinp1 sp xp dc 0 ac 0.5 sin(0 0.11235 45e6)
vinp2 xp cmsrc sin(0 0.11235 50e6)
vinn1 sn xn dc 0 ac -0.5 sin(0 -0.11235 45e6)
vinn2 xn cmsrc sin(0 -0.11235 50e6)

.control
echo "code = $code"
save outp outn
tran 25p 600n 0 25p
let vout = v(outp) - v(outn)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vout
.endc
.end
