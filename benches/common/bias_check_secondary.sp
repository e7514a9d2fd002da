* secondary pairs at the operating point: sinks of the gate shift off, a shift servo at
* the supply, or control gates away from the supply void the run
* this reads the operating point and the rail that bias_check.sp leaves, so it must be
* included right after that file
.control
let vls_gm1 = v(xdut.xgm1.vls)
let vls_gfb = v(xdut.xgfb.vls)
let vls_gm2 = v(xdut.xgm2.vls)
let vls_gd = v(xdut.xgd.vls)
let vct_gm1 = v(xdut.xgm1.vct)
let vct_gfb = v(xdut.xgfb.vct)
let vct_gm2 = v(xdut.xgm2.vct)
let vct_gd = v(xdut.xgd.vct)
print vls_gm1 vls_gfb vls_gm2 vls_gd vct_gm1 vct_gfb vct_gm2 vct_gd
if vls_gm1 < 0.3 or vls_gfb < 0.3 or vls_gm2 < 0.3 or vls_gd < 0.3
  echo "Error: a secondary pair's gate-shift sinks are off"
end
if vls_gm1 > rail or vls_gfb > rail or vls_gm2 > rail or vls_gd > rail
  echo "Error: a secondary-pair servo sits at the supply and has lost control"
end
let low = rail - 0.1
if vct_gm1 < low or vct_gfb < low or vct_gm2 < low or vct_gd < low
  echo "Error: a secondary pair's control gates are not at the supply"
end
.endc
