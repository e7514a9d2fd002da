cmfb: loop gain of each node's common-mode loop at codes 0 and 63, broken at the tied vctl
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0
vinn sn cmsrc dc 0 ac 0

* probes between the dda outputs (vfb) and the load gates (vctl) of each node;
* the route resistor is opened below, so each probe carries the whole loop
vbrka xdut.vctla xdut.vfba dc 0 ac 0
ibrka 0 xdut.vctla dc 0 ac 0
vbrkb xdut.vctlb xdut.vfbb dc 0 ac 0
ibrkb 0 xdut.vctlb dc 0 ac 0

* reference loop with a known answer, measured first by the same arithmetic:
* t(s) = 100/((1 + s/2pi 1 mhz)(1 + s/2pi 100 mhz)), positive at dc, that is
* negative feedback, with its 0 db point near 78.6 mhz and 52.6 deg of margin
gref1 nref 0 vctlr 0 1m
rref1 nref 0 10k
cref1 nref 0 15.915p
gref2 0 vfbr nref 0 1m
rref2 vfbr 0 20k
rrefl vctlr 0 20k
cref2 vfbr 0 0.15915p
vbrkr vctlr vfbr dc 0 ac 0
ibrkr 0 vctlr dc 0 ac 0

.control
alter @r.xdut.rwire_cma[resistance] = 1e12
alter @r.xdut.rwire_cmb[resistance] = 1e12

set nodes = ( r a b a b )
set codes = ( 0 0 0 63 63 )
set pm_a = 0
set pm_b = 0
foreach case 1 2 3 4 5
  set node = $nodes[$case]
  set code = $codes[$case]
  if $case = 1
    set vfbnode = vfbr
    set vctlnode = vctlr
  else
    set vfbnode = xdut.vfb$node
    set vctlnode = xdut.vctl$node
  end
  let level = @vsup[dc]*$code/63
  foreach weight 32 16 8 4 2 1
    alter vcodew$weight dc = $&level
  end

  * middlebrook: voltage injection, then current injection, t = (tv ti - 1)/(tv + ti + 2),
  * with t > 0 at dc for negative feedback
  alter vbrk$node ac = 1
  alter ibrk$node ac = 0
  ac dec 20 1 5e9
  let tv = -v($vfbnode)/v($vctlnode)
  set first = $curplot
  alter vbrk$node ac = 0
  alter ibrk$node ac = 1
  ac dec 20 1 5e9
  let ia = -i(vbrk$node)
  let ti = -ia/(ia + 1)
  let tv = {$first}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  alter ibrk$node ac = 0
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi

  * dc is the first point, 1 hz, below every pole of the loop
  let dc_db = loop_db[0]
  let dc_deg = loop_deg[0]
  if $case = 2 or $case = 4
    set good = 1
  end
  set ok = 1
  if dc_db < 0
    echo "Error: node $node, code $code: loop gain $&dc_db db at dc, below 0 db"
    set ok = 0
    set good = 0
  end
  if abs(dc_deg) > 90
    echo "Error: node $node, code $code: loop phase $&dc_deg deg at dc, positive feedback"
    set ok = 0
    set good = 0
  end
  if $ok = 1
    let rise = vecmax(loop_deg - dc_deg)
    if rise > 180
      echo "Error: node $node, code $code: the phase rises $&rise deg above its dc value, an open-loop pole in the right half plane"
      set good = 0
    end

    * margin at every 0 db crossing, the phase's distance from -180 deg; the worst counts
    let pm = 1e6
    let fu = 0
    let n = length(loop_db)
    let k = 1
    while k < n
      let below = loop_db[k]
      let above = loop_db[k - 1]
      if (above >= 0 and below < 0) or (above < 0 and below >= 0)
        let w = above/(above - below)
        let phase_k = loop_deg[k - 1] + w*(loop_deg[k] - loop_deg[k - 1]) - dc_deg
        let freq_k = real(frequency[k - 1]) + w*(real(frequency[k]) - real(frequency[k - 1]))
        let wrapped = phase_k - 360*floor((phase_k + 180)/360)
        let pm_k = 180 - abs(wrapped)
        echo "  0 db at $&freq_k hz, phase $&phase_k deg, margin $&pm_k deg"
        if pm_k < pm
          let pm = pm_k
          let fu = freq_k
        end
      end
      let k = k + 1
    end
    if fu = 0
      echo "Error: node $node, code $code: the loop gain never crosses 0 db"
      set good = 0
    end
    echo "pm node $node code $code: $&pm deg at $&fu hz, dc gain $&dc_db db, dc phase $&dc_deg deg"
    set pm_$node = "$&pm"
    if $case = 1
      if abs(pm - 52.6) > 0.5 or abs(fu/78.6e6 - 1) > 0.01
        echo "Error: the reference loop reads $&pm deg at $&fu hz against 52.6 deg at 78.6 mhz"
      end
    end
  end
  destroy all

  if $case = 3
    set worst = $pm_a
    if $pm_b < $pm_a
      set worst = $pm_b
    end
    if $good = 1
      echo "pm_code0_deg = $worst"
    end
  end
  if $case = 5
    set worst = $pm_a
    if $pm_b < $pm_a
      set worst = $pm_b
    end
    if $good = 1
      echo "pm_code63_deg = $worst"
    end
  end
end
.endc
.end
