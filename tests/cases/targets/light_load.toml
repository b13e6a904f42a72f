# target case of the sizing code: the SKY130 targets with a 0.5 pF load
kit = "sky130"
cell = "fdota"
load_pf = 0.5
ibias_ua = 10.0
vcm = "vdd/2"
finger_um = 4.0
input_cap_pf = 0.2

# aimed-for margins beyond each bound, at the worst combination
[margins]
dc_gain = 3.0
ugbw = 4.0
phase_margin = 5.5
cmfb_phase_margin = 7.5
cm_error = 5.0
cm_error_mismatch = 2.0
supply_current = 50.0
output_offset_mismatch = 5.0
startup_trip = 5.0
startup_trip_mismatch = 2.0
saturation = 0.0
sigmas = 4.0

[groups]
bias = {l = 1.0, gm_id = 17.0}
input = {l = 0.5}
load = {l = 0.5, gm_id = 11.0}
second = {l = 0.35}
cm_pair = {l = 1.0, gm_id = 20.0}
start = {l = 1.0, gm_id = 12.0}

[ratios]
cm = 2
trip = 3

[passives]
zeta = 2.5
kappa = [2.0, 8.0]
bypass = [0.2, 3.0]
miller = [0.1, 1.0]

[objective]
minimise = "supply_current"
noise_nv = 30.0
noise_allowance = 0.25
