rcpole characterisation
.include ../../design/capbank6.spice
.include ../../design/rcpole.spice
.csparam supply={vdd}

* ideal code drive
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

* 50 ohm source per side
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac -0.5
rsp sp inp 50
rsn sn inn 50

xdut inp inn rcp rcn code0 code1 code2 code3 code4 code5 0 rcpole

* gm1 input stand-in
cgp rcp 0 0.15p
cgn rcn 0 0.15p

.control
set num_threads=1
let reference = 0

foreach code 0 15 63
  * code to bits
  let level = supply*(floor($code/1) - 2*floor($code/2))
  alter vcode0 dc = $&level
  let level = supply*(floor($code/2) - 2*floor($code/4))
  alter vcode1 dc = $&level
  let level = supply*(floor($code/4) - 2*floor($code/8))
  alter vcode2 dc = $&level
  let level = supply*(floor($code/8) - 2*floor($code/16))
  alter vcode3 dc = $&level
  let level = supply*(floor($code/16) - 2*floor($code/32))
  alter vcode4 dc = $&level
  let level = supply*(floor($code/32) - 2*floor($code/64))
  alter vcode5 dc = $&level
  ac dec 200 1e6 3e9

  * -3 dB point against 1 MHz
  * the response falls monotonically, so the count of points above the line indexes the crossing
  let gain = db(v(rcp) - v(rcn))
  let edge = gain[0] - 3
  let above = gain gt edge
  let index = mean(above)*length(above) - 1
  let f1 = real(frequency[index])
  let f2 = real(frequency[index + 1])
  let g1 = gain[index] - gain[0] + 3
  let g2 = gain[index + 1] - gain[0] + 3
  let value = exp(ln(f1) + (ln(f2) - ln(f1))*g1/(g1 - g2))/1e6
  echo rcpole_f3db_code{$code}_mhz = $&value

  * 500 MHz loss, reference kept in const across the new plot
  if $code = 15
    let const.reference = gain[0]
    ac lin 1 500e6 500e6
    let value = const.reference - db(v(rcp) - v(rcn))
    echo rcpole_att500_code15_db = $&value
  end
  setplot const
  destroy all
end
.endc
.end
