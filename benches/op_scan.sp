op_scan: operating point of the filter, each node's common mode against the 30 mv window
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0
vinn sn cmsrc dc 0

* node errors and integrator states, the operating point of the checks above
.control
let cm_a_mv = 1000*((v(xdut.ap) + v(xdut.an))/2 - v(vcm))
let cm_b_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let vint_a = v(xdut.vinta)
let vint_b = v(xdut.vintb)
print cm_a_mv cm_b_mv vint_a vint_b
if vint_a < 0.1 or vint_b < 0.1 or vint_a > v(vdd) - 0.1 or vint_b > v(vdd) - 0.1
  echo "Error: a node's integrator sits at a rail"
end
if abs(cm_a_mv) > 30 or abs(cm_b_mv) > 30
  echo "Error: a filter node's common mode is more than 30 mV from vcm"
end
.endc
.end
