mgtr_gm dc transfer: differential sweep at the input common mode of vcm and vcm +-30 mv, with the common-mode output current at vcm, then each pair alone
.include ../../design/bias_mirror.spice
.include ../../design/cmfb_dda.spice
.include ../../design/mgtr_gm.spice

vsup vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbn vbp vcas vcm vdd 0 bias_mirror

* drive: differential sweep on a common mode offset from a copy of vcm; the gate-shift
* sinks draw their current from the inputs, which must not load vcm itself
vd vd 0 0
ecmi cmc 0 vcm 0 1
voff cmi cmc 0
einp inp cmi vd 0 0.5
einn inn cmi vd 0 -0.5

* outputs held at vcm, so the cell's own loop sees its reference and the
* short-circuit output current is read
ecm vref 0 vcm 0 1
vop outp vref 0
von outn vref 0

xdut inp inn outp outn vctl vctl vint vbn vbp vcm vdd 0 mgtr_gm

* holds on the servo nets, open until altered to a short: vct at vss leaves the main
* pair alone, vtg at vss (and so the main tail's gate) the secondary pair
rholdct xdut.vct 0 1e12
rholdtg xdut.vtg 0 1e12

.control
op
let idd_ma = -i(vsup)*1e3
let vcm_v = v(vcm)
let vct_v = v(xdut.vct)
let vls_v = v(xdut.vls)
let vtg_v = v(xdut.vtg)
let tail_v = v(xdut.tail)
let vctl_v = v(vctl)
print idd_ma vcm_v vct_v vls_v vtg_v tail_v vctl_v
if vls_v < 0.3
  echo "Error: the secondary pair's gate-shift servo sits at zero"
end
if vtg_v < 0.3
  echo "Error: the main-pair tail gate sits at zero"
end

* whole cell
set wr_singlescale
set wr_vecnames
dc vd -1.2 1.2 0.002
let iout = i(vop) - i(von)
let icm = (i(vop) + i(von))/2
wrdata mgtr_gm_dc_cm0.dat iout
wrdata mgtr_gm_dc_cm0_common.dat icm
destroy all

alter voff dc = -0.03
dc vd -0.6 0.6 0.002
let iout = i(vop) - i(von)
wrdata mgtr_gm_dc_cmlo.dat iout
destroy all

alter voff dc = 0.03
dc vd -0.6 0.6 0.002
let iout = i(vop) - i(von)
wrdata mgtr_gm_dc_cmhi.dat iout
destroy all

* each pair alone at the same three common modes
* a hold that misses its net leaves the other pair on: the vtg hold must take at least
* a tenth of the current that the pairs draw from the outputs, and the vct hold, whose
* pair idles at a few microamps, must turn off the replica that sets vls
set labels = ( cm0 cmlo cmhi )
set offsets = ( 0 -0.03 0.03 )
foreach index 1 2 3
  set label = $labels[$index]
  alter voff dc = $offsets[$index]
  op
  let sink = -(i(vop) + i(von))/2
  set sink_free = $&sink
  set vct_free = $&v(xdut.vct)
  set vtg_free = $&v(xdut.vtg)
  destroy all

  alter rholdct = 1e-3
  op
  let sink = -(i(vop) + i(von))/2
  if v(xdut.vct) > 0.01 or abs(v(xdut.vtg) - ($vtg_free)) > 0.01
    echo "Error: holding vct at vss moved the wrong net at $label"
  end
  if v(xdut.vls) > 0.1
    echo "Error: holding vct at vss left the secondary pair on at $label"
  end
  dc vd -0.6 0.6 0.002
  let iout = i(vop) - i(von)
  wrdata mgtr_gm_dc_{$label}_mt.dat iout
  destroy all
  alter rholdct = 1e12

  alter rholdtg = 1e-3
  op
  let sink = -(i(vop) + i(von))/2
  if v(xdut.vtg) > 0.01 or abs(v(xdut.vct) - ($vct_free)) > 0.01
    echo "Error: holding vtg at vss moved the wrong net at $label"
  end
  if ($sink_free) - sink < 0.1*($sink_free)
    echo "Error: holding vtg at vss left the main pair on at $label"
  end
  dc vd -0.6 0.6 0.002
  let iout = i(vop) - i(von)
  wrdata mgtr_gm_dc_{$label}_st.dat iout
  destroy all
  alter rholdtg = 1e12
end
.endc
.end
