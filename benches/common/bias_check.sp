* supply current and the four self-biased control gates at the operating point;
* a branch left at zero current voids the run
.control
op
let idd_ma = -i(vsup)*1e3
let vct_gm1 = v(xdut.xgm1.vct)
let vct_gfb = v(xdut.xgfb.vct)
let vct_gm2 = v(xdut.xgm2.vct)
let vct_gd = v(xdut.xgd.vct)
print idd_ma vct_gm1 vct_gfb vct_gm2 vct_gd
if vct_gm1 < 0.3 or vct_gfb < 0.3 or vct_gm2 < 0.3 or vct_gd < 0.3
  echo "Error: a self-biased branch sits at zero current"
end
.endc
