# A limits file whose row named gain has a limit that is no value
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "ota_ac.dc_gain_db"
min = fifty-five
