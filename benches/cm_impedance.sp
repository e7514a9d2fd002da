cm_impedance: common-mode voltage of node a and the output per common-mode current into each
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0
vinn sn cmsrc dc 0 ac 0

* the same current into both sides of one node at a time
inodeap 0 xdut.ap dc 0 ac 0
inodean 0 xdut.an dc 0 ac 0
ioutputp 0 outp dc 0 ac 0
ioutputn 0 outn dc 0 ac 0

.control
* the model sets the code of its own two-tone point here
set code = 14
let rest = $code
let supply = @vsup[dc]
foreach weight 32 16 8 4 2 1
  let level = floor(rest/$weight)
  let rest = rest - level*$weight
  let level = level*supply
  alter vcodew$weight dc = $&level
end
echo "code = $code"

set wr_singlescale
set wr_vecnames
foreach node nodea output
  alter i{$node}p ac = 1
  alter i{$node}n ac = 1
  ac dec 40 1e6 1e9
  let za_re = real((v(xdut.ap) + v(xdut.an))/2)
  let za_im = imag((v(xdut.ap) + v(xdut.an))/2)
  let zb_re = real((v(outp) + v(outn))/2)
  let zb_im = imag((v(outp) + v(outn))/2)
  wrdata cm_from_{$node}.dat za_re za_im zb_re zb_im
  alter i{$node}p ac = 0
  alter i{$node}n ac = 0
  destroy all
end
.endc
.end
