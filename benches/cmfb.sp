cmfb: loop gain of each node's common-mode loop at codes 0 and 63, broken at the tied vctl
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
vinp sp cmsrc dc 0 ac 0
vinn sn cmsrc dc 0 ac 0

* probes between the dda outputs (vfb) and the load gates (vctl) of each node;
* the route resistor is opened below, so each probe carries the whole loop
vbrka xdut.vctla xdut.vfba dc 0 ac 0
ibrka 0 xdut.vctla dc 0 ac 0
vbrkb xdut.vctlb xdut.vfbb dc 0 ac 0
ibrkb 0 xdut.vctlb dc 0 ac 0

.control
alter @r.xdut.rwire_cma[resistance] = 1e12
alter @r.xdut.rwire_cmb[resistance] = 1e12
foreach code 0 63
  let level = @vsup[dc]*$code/63
  foreach weight 32 16 8 4 2 1
    alter vcodew$weight dc = $&level
  end
  foreach node a b
    * middlebrook: voltage injection, then current injection, t = (tv ti - 1)/(tv + ti + 2)
    alter vbrk$node ac = 1
    alter ibrk$node ac = 0
    ac dec 40 1e5 5e9
    let tv = -v(xdut.vfb$node)/v(xdut.vctl$node)
    set first = $curplot
    alter vbrk$node ac = 0
    alter ibrk$node ac = 1
    ac dec 40 1e5 5e9
    let ia = -i(vbrk$node)
    let ti = -ia/(ia + 1)
    let tv = {$first}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    alter ibrk$node ac = 0
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    meas ac dc_gain_db find loop_db at=1e5
    meas ac fu when loop_db=0 fall=1
    meas ac phase_deg find loop_deg at=fu
    let pm = 180 + phase_deg
    echo "pm node $node code $code: $&pm deg at $&fu hz, low-frequency loop gain $&dc_gain_db db"
    set pm_$node = "$&pm"
    destroy all
  end
  set worst = $pm_a
  if $pm_b < $pm_a
    set worst = $pm_b
  end
  if $code = 0
    echo "pm_code0_deg = $worst"
  else
    echo "pm_code63_deg = $worst"
  end
end
.endc
.end
