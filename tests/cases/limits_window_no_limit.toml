# A limits file whose row named vocm has neither min nor max
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "vocm"
figure = "ota_cm.vocm_error_mv"
unit = "mV"
