noise: input-referred noise at 10 mhz, source excluded, 100 mhz code
.include ../design/tracker.spice
.include common/fixture.sp
.include common/find_code.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0.5
vinn sn cmsrc dc 0 ac -0.5

.control
echo "code = $code"
* vinp alone moves the differential input by its own value, so the gain that
* refers the output noise back is the differential one
noise v(outp,outn) vinp lin 1 10e6 10e6
let vn10_nv = inoise_spectrum*1e9
print vn10_nv
.endc
.end
