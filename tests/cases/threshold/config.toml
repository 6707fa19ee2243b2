[[spec]]
name = "threshold_error"
figure = "threshold.error_mv"

[[spec]]
name = "threshold_error_stretch"
figure = "threshold.error_mv"

[[spec]]
name = "yield_error"
figure = "yield.error_mv"

[[spec]]
name = "noise"
figure = "noise.in_rms_ua"
