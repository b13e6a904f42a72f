include = "limits.toml"

[[spec]]
name = "output_offset"
figure = "dc.vod_mv"
max = 20
unit = "mV"
at = {temp = [27], vdd = [1.62, 1.8]}

[[spec]]
name = "startup_trip"
figure = "startup.trip_mv"
min = 20
max = 400
unit = "mV"
at = {temp = [27], vdd = [1.62, 1.8]}
