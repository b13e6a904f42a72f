# a targets file cut off inside a table header
kit = "sky130"
cell = "fdota"
load_pf = 2.0

[margins
dc_gain = 3.0
