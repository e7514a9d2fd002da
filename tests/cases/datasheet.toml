kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_cold_rlow"
process = "ss"
vdd = 1.62
temp = -20

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "gain"
about = "Gain at 10 MHz"
figure = "ac.gain10_db"
min = -3
unit = "dB"

[[spec]]
name = "noise"
about = "Noise at 10 MHz"
figure = "noise.vn10_nv"
max = 8
unit = "nV/rtHz"

[[spec]]
name = "power"
about = "Power at 1.8 V"
figure = "startup.p_mw"
max = 22
unit = "mW"
corners = ["tt"]

[[spec]]
name = "im3_mismatch"
about = "IM3 under mismatch"
figure = "twotone.im3_dbc"
max = -34
unit = "dBc"
samples = 8

[[spec]]
name = "agreement"
about = "Model against transistors"
figure = "model.im3_err_db"
max = 3
unit = "dB"

[[spec]]
name = "offset"
about = "Output offset"
figure = "offset.vos_mv"
unit = "mV"
stretch = true
samples = 30
statistic = "3sigma"

[[spec]]
name = "ripple"
about = "Passband ripple"
figure = "ac.ripple_db"
max = 0.5
unit = "dB"
stretch = true
