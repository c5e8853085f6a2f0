<!-- Written by `dipsit closure --report design/dsm.report.md` (tcl/dipsit/closure.tcl) -->
# dipsit_dsm: the closure

The closure sizes the modulator's capacitors and the OTA's current in both realisations at
the fifteen corner points (design description, section How the tool sizes the readout).
Each design point changes one axis from its realisation's base. The printout below is
the tool's own, and the verdict under it is drawn from the same figures.

## Verdict

No design point meets rows 2, 4, 5 and 6 together.
The chosen point S12 is shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 0.75.
It meets row 2, row 4, row 6 and misses row 5. Its SNDR by budget is 85.2 dB at fs/125, its block current 103.2 uA.

The paper's realisation at its best point, P0, reads 65.0 dB by budget at fs/125. This is the
second attempt of row 4's route in that realisation, after its first cut's 69.6 dB SQNR alone
(Study of the reference paper's loop, section Row 4's route in the paper's realisation).

## Printout

```
Closure of dipsit_dsm at the fifteen corner points

OTA of a design point: the pair nfet_01v8_lvt at gm/ID 18 and L 2 um, the folding sources pfet_01v8_lvt and the sinks nfet_01v8_lvt at gm/ID 14 and 14,
L 3 and 2 um, set at tt and 27 C and kept at their densities; the folding node's pole at 3 times the
faster phase's bandwidth; 0.3 pF of output capacitance. Beside the core: 12 uA of overhead, 1 uA of bias and
4 uA for the comparator, the flip-flops and the phase logic. The loop runs at 59.7 dB of OTA gain.

  point real        FS  unit  Cin    Cin   beta  tail A  tail B  total    area    SNDR worst point   thermal flicker  quant settle  rows
                   V    um units     pF ss 125      uA      uA     uA     um2      dB of row 4        dBFS   dBFS   dBFS   dBFS  met
  S0  shared     0.9    16    2  1.045 0.770/0.716    39.8    18.6   96.6   45154    84.4 fs/125         -91.9  -96.7 -102.6 -254.8  2 - - 6
  S1  shared     0.6    16    2  1.045 0.774/0.723    34.1    17.8   85.2   45154    81.0 fs/125         -88.5  -92.7 -102.6 -228.7  2 - - 6
  S2  shared    0.75    16    2  1.045 0.773/0.720    36.8    18.2   90.7   45154    82.9 fs/125         -90.4  -94.9 -102.6 -241.1  2 - - 6
  S3  shared     0.9    16    1  0.523 0.767/0.710    22.4    15.1   61.8   34786    81.7 fs/125         -89.0  -94.0 -102.6 -224.2  2 - - 6
  S4  shared     0.9    16    3  1.568 0.771/0.717    57.8    22.2  132.5   55522    86.0 fs/125         -93.7  -98.3 -102.6 -257.1  2 4 - -
  S5  shared     0.9    16    2  1.045 0.626/0.647    40.0    17.5   97.0   36730    84.4 fs/125         -91.7  -96.7 -105.0 -237.1  - - - 6
  S6  shared     0.9    16    2  1.045 0.767/0.585    44.4    27.7  105.7   46450    84.9 fs/125         -92.4  -97.0 -104.7 -263.0  2 - - 6
  S7  shared     0.9    16    2  1.045 0.774/0.681    34.6    15.1   86.2   41914    84.1 fs/125         -91.6  -96.3 -102.6 -255.6  2 - - 6
  S8  shared     0.9    16    2  1.045 0.771/0.716    38.4    18.3   93.8   45154    84.4 fs/125         -92.0  -96.6 -102.9 -250.6  2 - - 6
  S9  shared     0.9    16    2  1.045 0.770/0.718    40.0    18.6   97.0   45154    84.2 fs/125         -91.9  -96.7 -100.0 -254.1  2 - - 6
  S10 shared     0.9    12    2  0.592 0.768/0.711    24.7    15.5   66.4   36706    82.2 fs/125         -89.6  -94.4 -102.6 -237.3  2 - - 6
  S11 shared     0.9    20    2  1.626 0.771/0.717    59.9    22.5  136.8   55714    86.1 fs/125         -93.8  -98.5 -102.6 -258.1  2 4 - -
  S12 shared     0.9    16    2  1.045 0.758/0.695    57.5    20.6  103.2   45154    85.2 fs/125         -92.2  -99.4 -102.6 -339.4  2 4 - 6
  V0  shared     0.9    16    2  1.045 0.860/0.726    31.4    18.6   79.7   45154    87.5 fs/125         -95.2 -100.8 -102.6 -264.6  2 4 - 6
  V1  shared     0.9    16    1  0.523 0.850/0.712    21.5    15.1   60.0   34786    84.9 fs/125         -92.1  -98.4 -102.6 -219.5  2 - - 6
  V2  shared     0.9    20    1  0.813 0.859/0.726    24.9    16.9   66.7   40226    86.6 fs/125         -94.1  -99.7 -102.6 -228.9  2 4 - 6
  V3  shared     0.9    12    2  0.592 0.852/0.716    22.8    15.5   62.5   36706    85.4 fs/125         -92.7  -98.8 -102.6 -223.2  2 4 - 6
  P0  resampled  0.6    16    1  0.523  0.279    72.2          161.3   42562    65.0 fs/125         -74.9  -77.1  -75.6 -181.2  - - - 6
  P1  resampled  0.6    16    2  1.045  0.282   115.0          246.9   61354    66.6 fs/125         -77.9  -79.2  -75.6 -192.0  - - - -
  P2  resampled  0.6    16    4  2.090  0.284   200.0          416.9   97642    67.7 fs/125         -80.9  -81.7  -75.6 -203.3  - - - -
  P3  resampled  0.9    16    2  1.045  0.282   117.4          251.7   61354    68.0 fs/125         -81.4  -82.8  -75.6 -195.0  - - - -

  Cin is in units and in pF at tt, beta each phase's feedback factor at ss and 125 C with the pair's gate,
  tail A and tail B the OTA's tail current that row 2 needs in each phase at every corner point, total the
  block's current, area the MIM array of both halves with the OTA and as much again for the rest. SNDR is
  the budget's at -6 dBFS at the worst corner point of row 4, with its four lines there. rows met lists the
  rows of 2, 4, 5 and 6 that the point meets; row 4 counts as met at 85 dB by budget, the plan's floor for
  one record's scatter, and rows 2 and 4 ask the loop's swing to fit the OTA's at every point.

Chosen point S12: shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 0.75
  rows met: 2 yes (margin 0.0083 %), 4 yes (margin 5.2 dB), 5 no (margin -43.2 uA), 6 yes (margin 4846 um2)
  SNDR by budget 85.2 dB at fs/125, at best 86.9 dB at sf/-40; row 2's worst error 0.0917 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV
  tt/-40     -94.5   -96.8   -98.3   -99.6  -102.6  -466.4    86.8    13.72
  tt/27      -93.4   -95.7   -97.4   -99.4  -102.6  -405.0    86.1    15.14
  tt/125     -92.2   -94.5   -96.1   -99.3  -102.6  -340.2    85.1    17.06
  ss/-40     -95.0   -97.3   -98.9   -99.8  -102.6  -396.2    87.2    13.03
  ss/27      -94.0   -96.2   -97.9   -99.6  -102.6  -345.9    86.5    14.35
  ss/125     -92.7   -95.0   -96.7   -99.4  -102.6  -291.4    85.5    16.17
  ff/-40     -93.9   -96.2   -97.7   -99.4  -102.6  -574.9    86.4    14.52
  ff/27      -92.8   -95.1   -96.7   -99.2  -102.6  -501.4    85.6    16.10
  ff/125     -91.6   -93.9   -95.5   -99.2  -102.6  -420.7    84.6    18.13
  sf/-40     -94.5   -96.8   -98.3   -99.7  -102.6  -470.3    86.9    13.71
  sf/27      -93.4   -95.7   -97.3   -99.4  -102.6  -403.9    86.0    15.21
  sf/125     -92.2   -94.5   -96.0   -99.3  -102.6  -341.1    85.1    17.12
  fs/-40     -94.6   -96.8   -98.5   -99.6  -102.6  -466.4    86.9    13.66
  fs/27      -93.5   -95.7   -97.5   -99.6  -102.6  -404.3    86.1    15.04
  fs/125     -92.2   -94.5   -96.2   -99.4  -102.6  -339.4    85.2    16.98

The paper's realisation, best point P0: resampled, FS 0.6 V, unit 16 um, Cin 1, Ci 8 Cin
  rows met: 2 no (margin 0.0011 %), 4 no (margin -15.0 dB), 5 no (margin -101.3 uA), 6 yes (margin 7438 um2); the loop's swing does not fit the OTA's
  SNDR by budget 65.0 dB at fs/125, at best 65.9 dB at sf/-40; row 2's worst error 0.0989 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV
  tt/-40     -77.2   -80.5   -80.0   -77.4   -75.6  -248.5    65.9    81.89
  tt/27      -76.1   -79.4   -79.0   -77.2   -75.6  -211.4    65.5    88.26
  tt/125     -74.9   -78.1   -77.7   -77.0   -75.6  -182.0    65.0    96.97
  ss/-40     -77.7   -81.0   -80.4   -77.4   -75.6  -235.2    66.0    79.59
  ss/27      -76.6   -79.9   -79.4   -77.2   -75.6  -201.4    65.7    85.51
  ss/125     -75.4   -78.6   -78.1   -77.0   -75.6  -166.0    65.2    94.01
  ff/-40     -76.7   -79.9   -79.5   -77.4   -75.6  -262.1    65.7    84.36
  ff/27      -75.6   -78.8   -78.5   -77.2   -75.6  -230.2    65.3    91.74
  ff/125     -74.4   -77.6   -77.2   -77.1   -75.6  -202.7    64.8   100.62
  sf/-40     -77.2   -80.5   -79.9   -77.5   -75.6  -249.1    65.9    81.46
  sf/27      -76.1   -79.4   -78.9   -77.2   -75.6  -210.8    65.5    88.80
  sf/125     -74.8   -78.1   -77.6   -77.0   -75.6  -182.9    65.0    97.32
  fs/-40     -77.3   -80.5   -80.1   -77.4   -75.6  -248.5    65.9    81.57
  fs/27      -76.2   -79.4   -79.1   -77.3   -75.6  -211.0    65.6    87.53
  fs/125     -74.9   -78.1   -77.8   -77.1   -75.6  -181.2    65.0    96.42

Targets of the OTA sizing at the chosen point S12:
  gain at least 50 dB (SNDR by budget at the worst point: 85.2 dB at 59.7 dB, 85.2 dB at 50 dB)
  white noise at most 13.2 nV/rtHz at the input, the template's noise factor at the worst point
  flicker noise at most 1.63 uV rms in bins 2 to 8 at the input, to keep its line at -103 dBFS (the template gives 2.66 uV)
  gm of the pair at least 429 uS for phase A and 154 uS for phase B at every corner point
  tail 57.5 uA, slew current 28.7 uA, core current 86.2 uA from vdd
  output capacitance at most 0.32 pF, and at most -31.2 uA of overhead in row 5's 60 uA
  row 2 with the model's own step count: 0.0918 % at ss/125 in phase A
```
