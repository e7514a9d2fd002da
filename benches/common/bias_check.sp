* supply current, main-pair servo outputs, node common modes and main pairs at the
* operating point; a servo at a rail, a node more than 50 mv from vcm or a main pair off
* its replica's current voids the run
.control
op
let idd_ma = -i(vsup)*1e3
let vtg_gm1 = v(xdut.xgm1.vtg)
let vtg_gfb = v(xdut.xgfb.vtg)
let vtg_gm2 = v(xdut.xgm2.vtg)
let vtg_gd = v(xdut.xgd.vtg)
let rail = v(vdd) - 0.02
print idd_ma vtg_gm1 vtg_gfb vtg_gm2 vtg_gd
if vtg_gm1 < 0.3 or vtg_gfb < 0.3 or vtg_gm2 < 0.3 or vtg_gd < 0.3
  echo "Error: a main-pair tail gate sits at zero"
end
if vtg_gm1 > rail or vtg_gfb > rail or vtg_gm2 > rail or vtg_gd > rail
  echo "Error: a main-pair servo sits at the supply and has lost control"
end

* node common modes
let vcm_op = v(vcm)
let cm_a = (v(xdut.ap) + v(xdut.an))/2
let cm_b = (v(outp) + v(outn))/2
print vcm_op cm_a cm_b
if abs(cm_a - vcm_op) > 0.05 or abs(cm_b - vcm_op) > 0.05
  echo "Error: a filter node's common mode is more than 50 mV from vcm"
end

* main pairs against their replicas
* the tail runs in triode by design, so saturation says nothing about it; a pair that
* carries its replica's current has its sources within 30 mv of the replica's, and a
* pair pushed into triode or starved by a wrong node voltage does not
let src_gm1 = (v(xdut.xgm1.sp) + v(xdut.xgm1.sn))/2 - v(xdut.xgm1.smr)
let src_gfb = (v(xdut.xgfb.sp) + v(xdut.xgfb.sn))/2 - v(xdut.xgfb.smr)
let src_gm2 = (v(xdut.xgm2.sp) + v(xdut.xgm2.sn))/2 - v(xdut.xgm2.smr)
let src_gd = (v(xdut.xgd.sp) + v(xdut.xgd.sn))/2 - v(xdut.xgd.smr)
print src_gm1 src_gfb src_gm2 src_gd
if abs(src_gm1) > 0.03 or abs(src_gfb) > 0.03 or abs(src_gm2) > 0.03 or abs(src_gd) > 0.03
  echo "Error: a main pair is off its replica's current"
end
.endc
