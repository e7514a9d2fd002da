tracking: -3 db cutoff of every code, best code for 50, 100 and 150 mhz
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0.5
vinn sn cmsrc dc 0 ac -0.5

.control
set err50 = 1e9
set err100 = 1e9
set err150 = 1e9
set code = 0
while $code < 64
  let rest = $code
  let supply = @vsup[dc]
  foreach weight 32 16 8 4 2 1
    let level = floor(rest/$weight)
    let rest = rest - level*$weight
    let level = level*supply
    alter vcodew$weight dc = $&level
  end
  ac dec 20 1e6 2e9
  let vo = db(v(outp)-v(outn))
  meas ac g10_code find vo at=10e6
  let lim = g10_code - 3
  meas ac fc_code when vo=$&lim fall=last
  echo "cutoff of code $code: $&fc_code"
  let err = 100*abs(fc_code/50e6 - 1)
  if err < $err50
    set err50 = "$&err"
  end
  let err = 100*abs(fc_code/100e6 - 1)
  if err < $err100
    set err100 = "$&err"
  end
  let err = 100*abs(fc_code/150e6 - 1)
  if err < $err150
    set err150 = "$&err"
  end
  let next = $code + 1
  set code = "$&next"
end
echo "err50_pct = $err50"
echo "err100_pct = $err100"
echo "err150_pct = $err150"
.endc
.end
