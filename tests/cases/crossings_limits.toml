kind = "models"
kit = "sky130"

[models]
no_liberty = "transistor benches judge it"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vdd5 = 5.0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
params = {vdd5 = 4.5}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
params = {vdd5 = 5.5}

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 7
unit = "MHz"
about = "a # in a string is no comment"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_mv"
max = 2.0
unit = "mV"
samples = 10
corners = ["tt", "ss_cold"]
reason = "trimmed at each process corner"

[[spec]]
name = "recovery"
figure = "pulse.recovery_mv"
max = 10
unit = "mV"
at = {vdd5 = [4.5, 5.5], rx_delay_ns = [100, 300]}

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 5
unit = "mV"
samples = 20
statistic = "sigma"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5

[[spec]]
name = "noise_stretch"
figure = "noise.input_nv"
max = 8
stretch = true
