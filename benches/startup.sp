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
let ct1_op = v(xdut.xgm1.vls)
let ct2_op = v(xdut.xgfb.vls)
let ct3_op = v(xdut.xgm2.vls)
let ct4_op = v(xdut.xgd.vls)
set vcm_op = "$&vcm_op"
set cma_op = "$&cma_op"
set cmb_op = "$&cmb_op"
set ct1_op = "$&ct1_op"
set ct2_op = "$&ct2_op"
set ct3_op = "$&ct3_op"
set ct4_op = "$&ct4_op"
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
  let ct1 = v(xdut.xgm1.vls)
  let ct2 = v(xdut.xgfb.vls)
  let ct3 = v(xdut.xgm2.vls)
  let ct4 = v(xdut.xgd.vls)
  meas tran cmb_end find cmb at=$tfinal
  meas tran cma_end find cma at=$tfinal
  meas tran vcm_end find v(vcm) at=$tfinal
  meas tran ct1_end find ct1 at=$tfinal
  meas tran ct2_end find ct2 at=$tfinal
  meas tran ct3_end find ct3 at=$tfinal
  meas tran ct4_end find ct4 at=$tfinal

  * the final state must be the operating point, not a stable wrong one:
  * both nodes near vcm, and vcm, every servo and the supply current as the
  * operating point has them
  let off_state = 0
  if abs(cma_end - vcm_end) > 0.05 or abs(cmb_end - vcm_end) > 0.05
    let off_state = 1
  end
  if abs(vcm_end - $vcm_op) > 0.01 or abs(ct1_end - $ct1_op) > 0.01 or abs(ct2_end - $ct2_op) > 0.01
    let off_state = 1
  end
  if abs(ct3_end - $ct3_op) > 0.01 or abs(ct4_end - $ct4_op) > 0.01 or ct1_end < 0.3
    let off_state = 1
  end
  meas tran iavg avg i(vsup) from=$tfinal to=$tstop
  if abs(-iavg - $idd_op) > 0.02*$idd_op
    let off_state = 1
  end
  if off_state > 0
    echo "Error: code $code ends away from the operating point: node a $&cma_end, output $&cmb_end, vcm $&vcm_end, vls $&ct1_end $&ct2_end $&ct3_end $&ct4_end, supply $&iavg A against $idd_op"
  end

  * settling: the last time each signal is more than 10 mv from its final value
  let dev = abs(cmb - cmb_end)
  meas tran ts_cmb when dev=0.01 cross=last
  let dev = abs(ct1 - ct1_end)
  meas tran ts_ct1 when dev=0.01 cross=last
  let dev = abs(ct2 - ct2_end)
  meas tran ts_ct2 when dev=0.01 cross=last
  let dev = abs(ct3 - ct3_end)
  meas tran ts_ct3 when dev=0.01 cross=last
  let dev = abs(ct4 - ct4_end)
  meas tran ts_ct4 when dev=0.01 cross=last
  let settle = ts_cmb
  foreach late ts_ct1 ts_ct2 ts_ct3 ts_ct4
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
