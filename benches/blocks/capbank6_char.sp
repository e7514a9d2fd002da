capbank6 characterisation, the banks of the input pole and of node a
.include ../../design/capbank6.spice
.csparam supply={vdd}

* ideal code drive
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

* 0.42 pF unit
vpa pa 0 dc {vdd/2} ac 1
vna na 0 dc {vdd/2} ac -1
xa pa na code0 code1 code2 code3 code4 code5 0 capbank6 wu=14.535 lu=14.535 nfix=7.89 wsw=12.5

* 0.235 pF unit
vpb pb 0 dc {vdd/2} ac 1
vnb nb 0 dc {vdd/2} ac -1
xb pb nb code0 code1 code2 code3 code4 code5 0 capbank6 wu=10.835 lu=10.835 nfix=6.48 wsw=7

.control
set num_threads=1
let ca = vector(64)
let cb = vector(64)

* capacitance per side at 10 MHz, every code
let k = 0
while k < 64
  let level = supply*(floor(k/1) - 2*floor(k/2))
  alter vcode0 dc = $&level
  let level = supply*(floor(k/2) - 2*floor(k/4))
  alter vcode1 dc = $&level
  let level = supply*(floor(k/4) - 2*floor(k/8))
  alter vcode2 dc = $&level
  let level = supply*(floor(k/8) - 2*floor(k/16))
  alter vcode3 dc = $&level
  let level = supply*(floor(k/16) - 2*floor(k/32))
  alter vcode4 dc = $&level
  let level = supply*(floor(k/32) - 2*floor(k/64))
  alter vcode5 dc = $&level
  ac lin 1 10e6 10e6
  let const.ca[k] = imag(-i(vpa))/(2*pi*10e6)
  let const.cb[k] = imag(-i(vpb))/(2*pi*10e6)
  setplot const
  destroy all
  let k = k + 1
end

* codes and single bits
foreach code 0 1 2 4 8 16 15 32 42 63
  let value = ca[$code]*1e12
  echo u420_c{$code}_pf = $&value
end
foreach code 0 1 2 4 8 16 15 32 42 63
  let value = cb[$code]*1e12
  echo u235_c{$code}_pf = $&value
end

* law and neighbour steps, in the corner's own unit
let unita = (ca[63] - ca[0])/63
let unitb = (cb[63] - cb[0])/63
let stepa = (ca[1,63] - ca[0,62])/unita
let stepb = (cb[1,63] - cb[0,62])/unitb
let value = unita*1e15
echo u420_unit_ff = $&value
let value = ca[0]/unita
echo u420_n0 = $&value
let value = vecmin(stepa)
echo u420_step_min_units = $&value
let value = vecmax(stepa)
echo u420_step_max_units = $&value
let value = unitb*1e15
echo u235_unit_ff = $&value
let value = cb[0]/unitb
echo u235_n0 = $&value
let value = vecmin(stepb)
echo u235_step_min_units = $&value
let value = vecmax(stepb)
echo u235_step_max_units = $&value

* msb off residue at 10 MHz, code 0
* the swing missing from the floating bottom plate is the residue over the bit
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
ac lin 1 10e6 10e6
let value = 100*(1 - abs(v(xa.bp5)/v(pa)))
echo u420_msb_residue_pct = $&value
let value = 100*(1 - abs(v(xb.bp5)/v(pb)))
echo u235_msb_residue_pct = $&value

* msb switch time constant at 100 MHz, code 63
* the bottom plate over the top plate is j*w*tau/(1 + j*w*tau)
alter vcode0 dc = $&supply
alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
alter vcode3 dc = $&supply
alter vcode4 dc = $&supply
alter vcode5 dc = $&supply
ac lin 1 100e6 100e6
let ratio = v(xa.bp5)/v(pa)
let value = abs(ratio/(1 - ratio))/(2*pi*100e6)*1e12
echo u420_msb_tau_ps = $&value
let ratio = v(xb.bp5)/v(pb)
let value = abs(ratio/(1 - ratio))/(2*pi*100e6)*1e12
echo u235_msb_tau_ps = $&value
.endc
.end
