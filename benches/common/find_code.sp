* the code whose -3 db cutoff lies nearest to 100 mhz: successive approximation
* for the largest code still above it, then the nearer of that code and the next;
* leaves the pins at that code and sets $code
.control
set code = 0
foreach bit 32 16 8 4 2 1 0 1
  if $bit > 0
    let trial = $code + $bit
  else
    let trial = $code
  end
  set trial = "$&trial"
  if $trial > 63
    set trial = 63
  end
  let rest = $trial
  let supply = @vsup[dc]
  foreach weight 32 16 8 4 2 1
    let level = floor(rest/$weight)
    let rest = rest - level*$weight
    let level = level*supply
    alter vcodew$weight dc = $&level
  end
  ac dec 20 1e6 2e9
  let vo = db(v(outp)-v(outn))
  meas ac g10_try find vo at=10e6
  let lim = g10_try - 3
  let fc_try = 0
  meas ac fc_try when vo=$&lim fall=last
  let miss = abs(fc_try - 100e6)
  set miss = "$&miss"
  if $bit > 0
    if fc_try > 100e6
      set code = $trial
    end
  end
  if $bit = 0
    set miss_low = $miss
  end
end
* the last pass ran code + 1 (or 63): keep it only if it is nearer
if $miss > $miss_low
  let rest = $code
  let supply = @vsup[dc]
  foreach weight 32 16 8 4 2 1
    let level = floor(rest/$weight)
    let rest = rest - level*$weight
    let level = level*supply
    alter vcodew$weight dc = $&level
  end
else
  set code = $trial
end
.endc
