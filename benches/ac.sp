ac: 100 mhz code by successive approximation on the -3 db point, then the response
.include ../design/tracker.spice
.include common/fixture.sp
.include common/find_code.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0.5
vinn sn cmsrc dc 0 ac -0.5

.control
* response at the chosen code
ac dec 50 1e6 2e9
let vo = db(v(outp)-v(outn))
meas ac gain10_db find vo at=10e6
let lim = gain10_db - 3
meas ac fc when vo=$&lim fall=last
let fc_mhz = fc/1e6
meas ac g500 find vo at=500e6
meas ac g700 find vo at=700e6
let rej500_db = gain10_db - g500
let rej700_db = gain10_db - g700
* ripple over the passband edge of the 0.1 db prototype, 0.72 of the cutoff
let edge = 0.72*fc
meas ac gmax max vo from=1e6 to=$&edge
meas ac gmin min vo from=1e6 to=$&edge
let ripple_db = gmax - gmin
echo "code = $code"
print fc_mhz rej500_db rej700_db ripple_db
.endc
.end
