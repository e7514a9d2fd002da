response: gain against frequency at the codes nearest 50, 100 and 150 mhz
.include ../design/tracker.spice
.include common/fixture.sp
.include common/bias_check.sp
.include common/bias_check_secondary.sp
vinp sp cmsrc dc 0 ac 0.5
vinn sn cmsrc dc 0 ac -0.5

.control
* nearest code to each target, over every code as the tracking bench scans them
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
  let err = 100*abs(fc_code/50e6 - 1)
  if err < $err50
    set err50 = "$&err"
    set code50 = $code
  end
  let err = 100*abs(fc_code/100e6 - 1)
  if err < $err100
    set err100 = "$&err"
    set code100 = $code
  end
  let err = 100*abs(fc_code/150e6 - 1)
  if err < $err150
    set err150 = "$&err"
    set code150 = $code
  end
  let next = $code + 1
  set code = "$&next"
end
echo "code50 = $code50"
echo "code100 = $code100"
echo "code150 = $code150"

* response of each chosen code, frequency and gain in db
set wr_singlescale
set wr_vecnames
foreach pick $code50 $code100 $code150
  let rest = $pick
  let supply = @vsup[dc]
  foreach weight 32 16 8 4 2 1
    let level = floor(rest/$weight)
    let rest = rest - level*$weight
    let level = level*supply
    alter vcodew$weight dc = $&level
  end
  ac dec 50 1e6 2e9
  let gain_db = db(v(outp)-v(outn))
  wrdata code{$pick}.dat gain_db
end
.endc
.end
