capbank6 two-tone: one node-a bank at node a's swing, fed from node a's impedance
.include ../../design/capbank6.spice

* the filter's 100 mhz code at tt, 14; bits 0, 4 and 5 are off
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 0

* 45 and 50 mhz from 200 ohm per side (1/gm), 0.27 v per tone differential on the bank;
* the sources give 4 % more to cover the drop across 200 ohm
vcm cm 0 {vdd/2}
vp1 sp xp sin(0 0.1405 45e6)
vp2 xp cm sin(0 0.1405 50e6)
vn1 sn xn sin(0 -0.1405 45e6)
vn2 xn cm sin(0 -0.1405 50e6)
rsp sp p 200
rsn sn n 200
xbank p n code0 code1 code2 code3 code4 code5 0 capbank6 wu=10.835 lu=10.835 nfix=6.48 wsw=7

.control
* im3 of the bank's own voltage from 1/gm is what node a would show with the bank as
* its only nonlinearity, so it compares directly with a cell's im3 at the same swing
save p n xbank.bp5
tran 25p 600n 0 25p
meas tran msb_plate_min_v min v(xbank.bp5) from=200n
meas tran msb_plate_max_v max v(xbank.bp5) from=200n
let vbank = v(p) - v(n)
linearize vbank
set wr_singlescale
set wr_vecnames
wrdata capbank6_im3.dat vbank
.endc
.end
