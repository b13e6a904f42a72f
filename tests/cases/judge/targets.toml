load_pf = 2.0

[margins]
dc_gain = 3.0
ugbw = 4.0
supply_current = 50.0
cm_error_mismatch = 2.0
startup_trip = 5.0
