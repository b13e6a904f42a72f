[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
at = {temp = [27], vdd = [1.62, 1.8]}

[[spec]]
name = "ugbw"
figure = "ac.ugbw_mhz"
min = 20
unit = "MHz"
at = {temp = [27], vdd = [1.62, 1.8]}

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 400
unit = "uA"
at = {temp = [27], vdd = [1.62, 1.8]}

[[spec]]
name = "cm_error_mismatch"
figure = "dc.vocm_err_mv"
max = 20
unit = "mV"
at = {temp = [27], vdd = [1.62, 1.8]}
samples = 2

[[spec]]
name = "input_noise"
figure = "noise.vn_nv"
max = 30
unit = "nV/rtHz"
stretch = true
