# dipsit_dsm's first-cut network in each half as `dipsit closure` wrote it at point S12 (run AA), kept as a test input

# the loop's realisation, the unit capacitor, and the differential full scale Vrefp - Vrefn in V
set realisation shared
set unit {model cap_mim_m3_1 w 16 l 16}
set full_scale 0.9

# the common mode in V of the input and of the reference that the benches apply
set common_mode 0.6

# Each capacitor is a whole count of units, one plate of its own of w by l um, or both
# in parallel. phase names the integrating phase whose summing node a capacitor sits on,
# or which it serves as the integrating capacitor; on names the clocks of an alternating
# set, and loads the phase whose output a capacitor loads while it samples.
set sizes {
    c1      {model cap_mim_m3_1 units 16 role integrating phase a}
    input_0 {model cap_mim_m3_1 units 2 role input phase a on even}
    input_1 {model cap_mim_m3_1 units 2 role input phase a on odd}
    dac_a2  {model cap_mim_m3_1 units 2 role dac phase a}
    c2      {model cap_mim_m3_1 units 8 role integrating phase b}
    sample  {model cap_mim_m3_1 units 2 role sample phase b loads a}
    dac_b   {model cap_mim_m3_1 w 10.14 l 10.14 role dac phase b}
}

# rms in V of a white source at the input, one value a clock, that gives the in-band
# thermal and flicker noise of the closure at each corner point
set noise_rms {
    tt/-40  0.0002347
    tt/27   0.0002589
    tt/125  0.0002918
    ss/-40  0.0002229
    ss/27   0.0002454
    ss/125  0.0002767
    ff/-40  0.0002484
    ff/27   0.0002753
    ff/125  0.00031
    sf/-40  0.0002345
    sf/27   0.0002602
    sf/125  0.0002928
    fs/-40  0.0002336
    fs/27   0.0002572
    fs/125  0.0002903
}
