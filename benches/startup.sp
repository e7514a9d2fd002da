startup: 10 us supply ramp from zero at codes 0 and 63, settling of the output common mode and the four secondary-pair servos (vls)
.include ../design/tracker.spice
.include common/fixture.sp
vinp sp cmsrc dc 0
vinn sn cmsrc dc 0

.param tramp=10u
.param tzero={tramp*min(1.62, vdd)/vdd}
.csparam tzero={tzero}
.csparam tramp={tramp}

.control
* reference: the operating point that every other bench starts from
op
let idd_op = -i(vsup)
set idd_op = "$&idd_op"
let vcm_op = v(vcm)
let cma_op = (v(xdut.ap) + v(xdut.an))/2
let cmb_op = (v(outp) + v(outn))/2
let ls1_op = v(xdut.xgm1.vls)
let ls2_op = v(xdut.xgfb.vls)
let ls3_op = v(xdut.xgm2.vls)
let ls4_op = v(xdut.xgd.vls)
set vcm_op = "$&vcm_op"
set cma_op = "$&cma_op"
set cmb_op = "$&cmb_op"
set ls1_op = "$&ls1_op"
set ls2_op = "$&ls2_op"
set ls3_op = "$&ls3_op"
set ls4_op = "$&ls4_op"
set t0 = "$&tzero"
let supply = @vsup[dc]
set supply = "$&supply"
let tstop = tramp + 4e-6
set tstop = "$&tstop"
let tfinal = tramp + 3.9e-6
set tfinal = "$&tfinal"

set worst = 0
foreach code 0 63
  * supply and the code pins that are high ramp together from zero
  alter vsup pwl = [ 0 0 $&tramp $supply ]
  foreach weight 32 16 8 4 2 1
    if $code = 0
      alter vcodew$weight pwl = [ 0 0 $&tramp 0 ]
    else
      alter vcodew$weight pwl = [ 0 0 $&tramp $supply ]
    end
  end
  tran 2n $tstop 0 2n
  let cmb = (v(outp) + v(outn))/2
  let cma = (v(xdut.ap) + v(xdut.an))/2
  let ls1 = v(xdut.xgm1.vls)
  let ls2 = v(xdut.xgfb.vls)
  let ls3 = v(xdut.xgm2.vls)
  let ls4 = v(xdut.xgd.vls)
  meas tran cmb_end find cmb at=$tfinal
  meas tran cma_end find cma at=$tfinal
  meas tran vcm_end find v(vcm) at=$tfinal
  meas tran ls1_end find ls1 at=$tfinal
  meas tran ls2_end find ls2 at=$tfinal
  meas tran ls3_end find ls3 at=$tfinal
  meas tran ls4_end find ls4 at=$tfinal

  * the final state must be the operating point, not a stable wrong one:
  * both nodes near vcm, and vcm, every servo and the supply current as the
  * operating point has them
  let off_state = 0
  if abs(cma_end - vcm_end) > 0.05 or abs(cmb_end - vcm_end) > 0.05
    let off_state = 1
  end
  if abs(vcm_end - $vcm_op) > 0.01 or abs(ls1_end - $ls1_op) > 0.01 or abs(ls2_end - $ls2_op) > 0.01
    let off_state = 1
  end
  if abs(ls3_end - $ls3_op) > 0.01 or abs(ls4_end - $ls4_op) > 0.01 or ls1_end < 0.3
    let off_state = 1
  end
  meas tran iavg avg i(vsup) from=$tfinal to=$tstop
  if abs(-iavg - $idd_op) > 0.02*$idd_op
    let off_state = 1
  end
  if off_state > 0
    echo "Error: code $code ends away from the operating point: node a $&cma_end, output $&cmb_end, vcm $&vcm_end, vls $&ls1_end $&ls2_end $&ls3_end $&ls4_end, supply $&iavg A against $idd_op"
  end

  * settling: the last time each signal is more than 10 mv from its final value
  let dev = abs(cmb - cmb_end)
  meas tran ts_cmb when dev=0.01 cross=last
  let dev = abs(ls1 - ls1_end)
  meas tran ts_ls1 when dev=0.01 cross=last
  let dev = abs(ls2 - ls2_end)
  meas tran ts_ls2 when dev=0.01 cross=last
  let dev = abs(ls3 - ls3_end)
  meas tran ts_ls3 when dev=0.01 cross=last
  let dev = abs(ls4 - ls4_end)
  meas tran ts_ls4 when dev=0.01 cross=last
  let settle = ts_cmb
  foreach late ts_ls1 ts_ls2 ts_ls3 ts_ls4
    if $late > settle
      let settle = $late
    end
  end
  let settle_code = (settle - $t0)*1e6
  echo "settling at code $code: $&settle_code us"
  if settle_code > $worst
    set worst = "$&settle_code"
  end

  let p_code = -iavg*$supply*1e3
  echo "power at code $code: $&p_code mw"
  set p_mw = "$&p_code"
  destroy all
end
echo "settle_us = $worst"
echo "p_mw = $p_mw"
.endc
.end
