# Shared network whose common mode lies just under 0 V

# the loop's realisation, the unit capacitor, and the differential full scale Vrefp - Vrefn in V
set realisation shared
set unit {model cap_mim_m3_1 w 16 l 16}
set full_scale 0.9

# the common mode in V of the input and of the reference
set common_mode -0.001

# Each capacitor is a whole count of units, one plate of its own of w by l um, or both
# in parallel. phase names the integrating phase whose summing node a capacitor sits on,
# or which it serves as the integrating capacitor; on names the clocks of an alternating
# set, and loads the phase whose output a capacitor loads while it samples.
set sizes {
    c1      {model cap_mim_m3_1 units 16      role integrating phase a}
    input_0 {model cap_mim_m3_1 units 2       role input       phase a on even}
    input_1 {model cap_mim_m3_1 units 2       role input       phase a on odd}
    dac_a2  {model cap_mim_m3_1 units 2       role dac         phase a}
    c2      {model cap_mim_m3_1 units 8       role integrating phase b}
    sample  {model cap_mim_m3_1 units 2       role sample      phase b loads a}
    dac_b   {model cap_mim_m3_1 w 10.14 l 10.14 role dac       phase b}
}
