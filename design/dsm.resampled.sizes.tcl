# The paper's realisation of dipsit_dsm in each half, its first cut by hand (Study of the reference paper's loop, section Two realisations)

# the loop's realisation, the unit capacitor, and the differential full scale Vrefp - Vrefn in V
set realisation resampled
set unit {model cap_mim_m3_1 w 16 l 16}
set full_scale 0.6

# the common mode in V of the input and of the reference
set common_mode 0.6

# whole units of the unit capacitor, or a plate of its own of w by l um, or both; on
# names the clocks on which a capacitor sits on the summing node while the OTA integrates
set sizes {
    ci        {model cap_mim_m3_1 units 8     role integrating}
    input_0   {model cap_mim_m3_1 units 1     role input   on even}
    input_1   {model cap_mim_m3_1 units 1     role input   on odd}
    dac_1     {model cap_mim_m3_1 units 1 w 12.615 l 12.615 role dac on {even odd}}
    dac_2     {model cap_mim_m3_1 w 12.615 l 12.615 role dac         on {even odd}}
    shaping_0 {model cap_mim_m3_1 units 8     role shaping on {even odd}}
    shaping_1 {model cap_mim_m3_1 units 8     role shaping on {even odd}}
}
