function: whole filter from its operating point, 10 and 500 mhz at -12 dbm each, 100 mhz code
.include ../design/tracker.spice
.include common/fixture.sp
.include common/find_code.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp

vinp1 sp xp dc 0 ac 0.5 sin(0 0.11235 10e6)
vinp2 xp cmsrc sin(0 0.11235 500e6)
vinn1 sn xn dc 0 ac -0.5 sin(0 -0.11235 10e6)
vinn2 xn cmsrc sin(0 -0.11235 500e6)

.control
echo "code = $code"
save outp outn
tran 20p 400n 0 20p
let vout = v(outp) - v(outn)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata function.dat vout
.endc
.end
