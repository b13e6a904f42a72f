load_pf = 2.0

[margins]
dc_gain = 3.0
ugbw = 4.0
phase_margin = 7.5
cmfb_phase_margin = 5.0
cm_error = 5.0
cm_error_mismatch = 2.0
supply_current = 50.0
output_offset_mismatch = 5.0
startup_trip = 5.0
startup_trip_mismatch = 2.0
