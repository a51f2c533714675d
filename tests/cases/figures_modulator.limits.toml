[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40

[[spec]]
name = "ota1_gain"
figure = "ota1_dc.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "integrator1_settle"
figure = "integrator1_settle.settle_ns"
max = 220
unit = "ns"

[[spec]]
name = "ota1_offset_extracted"
figure = "ota1_dc.vos_mv"
samples = 50
statistic = "sigma"
max = 1.0
unit = "mV"
stretch = true

[[spec]]
name = "ones_count"
figure = "modulator_dc.ones"
min = 93
max = 99

[[spec]]
name = "function_typical"
figure = "modulator_transfer.count_error"
max = 3
corners = ["tt"]
at = {vin = [-0.6], test = [0, 1]}

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 78
unit = "dB"
