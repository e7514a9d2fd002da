node_caps: capacitance and conductance per side of each filter node at codes 0 and 63, and its n0, as the mean of both sides
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0
vinn sn cmsrc dc 0 ac 0

* each node driven differentially through 1 mf; a drive at ac 0 holds its node at ac ground
vpolep dpolep 0 dc 0 ac 0
vpolen dpolen 0 dc 0 ac 0
cpolep dpolep xdut.rcp 1m
cpolen dpolen xdut.rcn 1m
vnodeap dnodeap 0 dc 0 ac 0
vnodean dnodean 0 dc 0 ac 0
cnodeap dnodeap xdut.ap 1m
cnodean dnodean xdut.an 1m
voutputp doutputp 0 dc 0 ac 0
voutputn doutputn 0 dc 0 ac 0
coutputp doutputp outp 1m
coutputn doutputn outn 1m

.control
foreach node pole nodea output
  foreach code 0 63
    let level = @vsup[dc]*$code/63
    foreach weight 32 16 8 4 2 1
      alter vcodew$weight dc = $&level
    end
    alter v{$node}p ac = 1
    alter v{$node}n ac = -1
    ac lin 1 10e6 10e6
    let c_side = imag(i(v{$node}n) - i(v{$node}p))/2/(2*pi*10e6)
    let g_side = real(i(v{$node}n) - i(v{$node}p))/2
    set c{$code} = "$&c_side"
    set g{$code} = "$&g_side"
    alter v{$node}p ac = 0
    alter v{$node}n ac = 0
    destroy all
  end
  let unit = ($c63 - $c0)/63
  let value = $c0*1e15
  echo "c0_{$node}_ff = $&value"
  let value = unit*1e15
  echo "unit_{$node}_ff = $&value"
  let value = $c0/unit
  echo "n0_{$node} = $&value"
  let value = $g0*1e6
  echo "g0_{$node}_us = $&value"
  let value = $g63*1e6
  echo "g63_{$node}_us = $&value"
end
.endc
.end
