# Dipsit datasheet

Dipsit's readout has one cell signed off so far in DRC, LVS and extraction, the OTA
dipsit_ota. The modulator, comparator and PTAT front end are not built yet; signoff/pending
lists them.

## dipsit_ota

dipsit_ota is the modulator's op-amp: a fully differential folded cascode with an NMOS
lvt input pair, PMOS folding sources and cascodes, and NMOS cascodes and sinks. Its
output common mode is sensed by an xhigh_po divider across the outputs. An NMOS pair
compares the divider's tap with vcm and steers the sinks. The input common mode is set
outside the cell (by the modulator's switches), apart from the output target vcm, so
that both pairs keep their headroom at ss, -40 C and 1.14 V. The sizes and the hand
calculation are in design/ota.report.md.

### Ports

| Port | Kind | Function | Normal operation |
|---|---|---|---|
| inp, inn | input | differential input | common mode from outside; the benches use 0.75 V |
| outp, outn | output | differential output | 2 pF or more on each output. The CM loop is stable only with about that load and oscillates with lighter loads. |
| vcm | input | output common-mode target | VDD/2 in the benches |
| ibias | current input | bias, into the diode xmb0; every branch mirrors it | 1 uA, drawn from vdd |
| vdd | supply | positive supply | 1.14 V to 1.26 V |
| vss | supply | ground and substrate | 0 V |

### Figures after extraction

Each row of the specification is judged on the extracted netlist (wiring capacitance)
at every corner point of its own. The table gives the worst value and where it lies.

| Row | Figure | Limit (the specification) | Worst | Where | Run |
|---|---|---|---|---|---|
| 1, ota_gain | DC gain, 30 mismatch samples at tt, three temperatures | at least 55 dB | 60.24 dB | tt, 125 C, sample 20 | C |
| 1, ota_gain_corners | DC gain at the fifteen corner points | at least 55 dB | 59.74 dB | fs, 125 C | C |
| 3, ota_cm | output CM minus vcm, 30 mismatch samples at tt, three temperatures | -30 mV to +30 mV | +13.73 mV | tt, -40 C, sample 30 | C |
| 3, ota_cm_corners | output CM minus vcm at the fifteen corner points | -30 mV to +30 mV | +4.00 mV | fs, -40 C | C |

Row 1's 90 samples span 60.24 dB to 64.92 dB and its corner points 59.74 dB to
64.83 dB. Row 3's samples span -9.09 mV to +13.73 mV and its corner points +0.34 mV to
+4.00 mV. Every figure meets its limit. The per-point values are in design/ota.report.md,
section 9.

Other figures of the same cell, not rows of the specification:

| Figure | Value | Where | Run |
|---|---|---|---|
| unity-gain frequency, 2 pF a side | 6.77 MHz to 9.42 MHz | ss, 125 C to ff, -40 C | B |
| phase margin of the differential loop, 2 pF a side | 77.9 to 79.8 degrees | ff, 125 C to ss, -40 C | B |
| supply current with the 1 uA bias | 32.89 uA to 38.62 uA | ss, -40 C to fs, 125 C | B |
| input noise, 488 Hz to 1953 Hz | 2.75 uV to 4.08 uV rms | sf (-40 C) to fs (125 C), at the five corners | C |
| area | 11885 um2 (108.96 um x 108.75 um) | layout | C |
| wiring capacitance | 981.2 fF | layout | C |

The OTA's gain and in-band noise do not yet meet what the modulator asks of them (design
review, cases S1 and S2). Nor does its CM loop, which oscillates in the closure's phase
networks, whose loads are lighter. The closure sets its targets (design description,
section The closure), and signoff prints them as stretch rows: 50 dB of gain, which it
meets, 1.63 uV of in-band noise and 13.1 nV/rtHz, which it misses.

### Benches

Each bench sets its operating point with a DC-only differential feedback path (1 TOhm
and 1 F), so the CMFB is active and the outputs sit at their target. Both outputs carry
2 pF, row 2's load.

| Bench | Prints | Unit |
|---|---|---|
| benches/ota_ac.sp | dc_gain_db (at 1 Hz), ugf_hz, pm_deg, idd_ua | dB, Hz, degrees, uA |
| benches/ota_cm.sp | vocm_error_mv, vocm_v, vcm_v | mV, V, V |
| benches/ota_noise.sp | vn_1k_nv, vn_100k_nv (spot noise), vn_band_uv (488 Hz to 1953 Hz, the noise bins 2 to 8 of a 4096-point record at 1 MHz), vn_wide_uv (1 kHz to 10 MHz, row 9's band) | nV/rtHz, uV rms |

### Runs

Run B
: `signoff sim signoff/dipsit.toml ota_ac ota_cm --corner C --at temp=-40,27,125 --out
  build/points/C -j 1` for each corner C, on commit 7438e69: 30 samples at every corner
  point, extracted netlists, run once and not in CI.

Run C
: `signoff run signoff/dipsit.toml -v` on commit 6d6b542 with the project's own corner
  rows removed from the configuration; the cell and layout are those of commit 7438e69.
