<!-- Written by `dipsit closure --report design/dsm.report.md` (tcl/dipsit/closure.tcl) -->
# dipsit_dsm: the closure

The closure sizes the modulator's capacitors and the OTA's current in both realisations at
the fifteen corner points (design description, section How the tool sizes the readout).
Each design point changes one axis from its realisation's base. The printout below is
the tool's own, and the verdict under it is drawn from the same figures.

## Verdict

No design point meets rows 2, 4, 5 and 6 together.
The chosen point S12 is shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 0.75.
It meets row 2, row 4, row 6 and misses row 5. Its SNDR by budget is 85.2 dB at fs/125, its block current 103.6 uA.

The paper's realisation at its best point, P0, reads 65.2 dB by budget at fs/125. This is the
second attempt of row 4's route in that realisation, after its first cut's 69.6 dB SQNR alone
(Study of the reference paper's loop, section Row 4's route in the paper's realisation).

## Printout

```
Closure of dipsit_dsm at the fifteen corner points

OTA of a design point: the pair nfet_01v8_lvt at gm/ID 18 and L 2 um, the folding sources and cascodes pfet_01v8_lvt and the sinks nfet_01v8_lvt
at gm/ID 14, 14 and 14 and L 3, 2 and 2 um, set at tt and 27 C and kept at their densities. The second
pole comes from one operating point of the pair, a folding source and a cascode at each corner point:
39 to 79 MHz at a folding current of 1 tail and 36 to 72 MHz at a folding current of 0.75 tail. 0.3 pF of output capacitance.
Beside the core: 12 uA of overhead, 1 uA of bias and
4 uA for the comparator, the flip-flops and the phase logic. The loop runs at 59.7 dB of OTA gain.

  point real        FS  unit  Cin    Cin   beta  tail A  tail B  total    area    SNDR worst point   thermal flicker  quant settle  rows
                   V    um units     pF ss 125      uA      uA     uA     um2      dB of row 4        dBFS   dBFS   dBFS   dBFS  met
  S0  shared     0.9    16    2  1.045 0.768/0.711    43.5    22.3  103.9   45154    84.4 fs/125         -91.9  -96.9 -102.6 -235.4  2 - - 6
  S1  shared     0.6    16    2  1.045 0.771/0.717    38.6    21.7   94.2   45154    81.0 fs/125         -88.4  -93.1 -102.6 -211.2  2 - - 6
  S2  shared    0.75    16    2  1.045 0.770/0.715    40.8    22.1   98.7   45154    82.9 fs/125         -90.3  -95.2 -102.6 -221.8  2 - - 6
  S3  shared     0.9    16    1  0.523 0.759/0.697    27.8    18.4   72.7   34786    81.7 fs/125         -88.9  -94.5 -102.6 -205.3  2 - - 6
  S4  shared     0.9    16    3  1.568 0.770/0.715    60.2    26.4  137.4   55522    86.0 fs/125         -93.6  -98.4 -102.6 -260.4  2 4 - -
  S5  shared     0.9    16    2  1.045 0.624/0.642    42.8    20.6  102.6   36730    84.4 fs/125         -91.7  -96.9 -105.0 -225.2  - - - 6
  S6  shared     0.9    16    2  1.045 0.761/0.578    52.6    32.9  122.3   46450    84.9 fs/125         -92.3  -97.4 -104.7 -233.4  2 - - 6
  S7  shared     0.9    16    2  1.045 0.772/0.674    37.8    18.4   92.6   41914    84.1 fs/125         -91.6  -96.5 -102.6 -230.2  2 - - 6
  S8  shared     0.9    16    2  1.045 0.769/0.711    42.3    22.2  101.7   45154    84.4 fs/125         -91.9  -96.8 -102.9 -230.3  2 - - 6
  S9  shared     0.9    16    2  1.045 0.768/0.713    43.5    22.2  103.9   45154    84.2 fs/125         -91.9  -96.9 -100.0 -235.1  2 - - 6
  S10 shared     0.9    12    2  0.592 0.761/0.701    29.8    18.9   76.6   36706    82.2 fs/125         -89.5  -94.9 -102.6 -209.4  2 - - 6
  S11 shared     0.9    20    2  1.626 0.770/0.716    61.8    26.9  140.6   55714    86.1 fs/125         -93.8  -98.6 -102.6 -260.6  2 4 - -
  S12 shared     0.9    16    2  1.045 0.758/0.694    57.8    23.5  103.6   45154    85.2 fs/125         -92.2  -99.4 -102.6 -373.8  2 4 - 6
  V0  shared     0.9    16    2  1.045 0.855/0.719    37.2    22.3   91.4   45154    87.5 fs/125         -95.1 -101.1 -102.6 -263.9  2 4 - 6
  V1  shared     0.9    16    1  0.523 0.845/0.706    24.0    18.4   64.9   34786    84.9 fs/125         -92.0  -98.5 -102.6 -215.4  2 - - 6
  V2  shared     0.9    20    1  0.813 0.852/0.715    31.2    20.5   79.4   40226    86.6 fs/125         -94.0 -100.2 -102.6 -243.0  2 4 - 6
  V3  shared     0.9    12    2  0.592 0.848/0.709    25.8    18.9   68.5   36706    85.3 fs/125         -92.6  -99.0 -102.6 -223.5  2 4 - 6
  P0  resampled  0.6    16    1  0.523  0.276    88.3          193.6   42562    65.2 fs/125         -74.9  -77.8  -75.6 -174.9  - - - 6
  P1  resampled  0.6    16    2  1.045  0.280   139.9          296.9   61354    66.7 fs/125         -77.8  -80.0  -75.6 -180.2  - - - -
  P2  resampled  0.6    16    4  2.090  0.281   243.4          503.8   97642    67.8 fs/125         -80.8  -82.5  -75.6 -183.8  - - - -
  P3  resampled  0.9    16    2  1.045  0.279   142.1          301.2   61354    68.1 fs/125         -81.4  -83.6  -75.6 -182.2  - - - -

  Cin is in units and in pF at tt, beta each phase's feedback factor at ss and 125 C with the pair's gate,
  tail A and tail B the OTA's tail current that row 2 needs in each phase at every corner point, total the
  block's current, area the MIM array of both halves with the OTA and as much again for the rest. SNDR is
  the budget's at -6 dBFS at the worst corner point of row 4, with its four lines there. rows met lists the
  rows of 2, 4, 5 and 6 that the point meets; row 4 counts as met at 85 dB by budget, the closure's floor for
  one record's scatter, and rows 2 and 4 ask the loop's swing to fit the OTA's at every point.

Chosen point S12: shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 0.75
  rows met: 2 yes (margin 0.0031 %), 4 yes (margin 5.2 dB), 5 no (margin -43.6 uA), 6 yes (margin 4846 um2)
  SNDR by budget 85.2 dB at fs/125, at best 86.9 dB at sf/-40; row 2's worst error 0.0969 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in   pole
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV    MHz
  tt/-40     -94.5   -96.8   -98.3   -99.6  -102.6  -378.2    86.8    13.72     67
  tt/27      -93.4   -95.7   -97.4   -99.5  -102.6  -363.7    86.1    15.13     51
  tt/125     -92.2   -94.5   -96.1   -99.3  -102.6  -357.8    85.1    17.06     39
  ss/-40     -95.0   -97.3   -98.9   -99.8  -102.6  -328.9    87.2    13.02     69
  ss/27      -94.0   -96.2   -97.9   -99.6  -102.6  -308.7    86.5    14.35     52
  ss/125     -92.7   -95.0   -96.7   -99.4  -102.6  -282.0    85.5    16.17     40
  ff/-40     -93.9   -96.2   -97.7   -99.4  -102.6  -449.4    86.4    14.53     64
  ff/27      -92.8   -95.1   -96.7   -99.2  -102.6  -461.1    85.6    16.10     49
  ff/125     -91.6   -93.9   -95.5   -99.2  -102.6  -406.0    84.6    18.13     38
  sf/-40     -94.5   -96.8   -98.3   -99.7  -102.6  -370.2    86.9    13.71     72
  sf/27      -93.4   -95.7   -97.3   -99.4  -102.6  -343.9    86.0    15.21     54
  sf/125     -92.2   -94.5   -96.0   -99.3  -102.6  -324.6    85.1    17.12     41
  fs/-40     -94.6   -96.8   -98.5   -99.6  -102.6  -404.6    86.9    13.65     60
  fs/27      -93.5   -95.7   -97.5   -99.6  -102.6  -411.1    86.1    15.04     47
  fs/125     -92.2   -94.5   -96.2   -99.4  -102.6  -373.8    85.2    16.98     36

The paper's realisation, best point P0: resampled, FS 0.6 V, unit 16 um, Cin 1, Ci 8 Cin
  rows met: 2 no (margin 0.0012 %), 4 no (margin -14.8 dB), 5 no (margin -133.6 uA), 6 yes (margin 7438 um2); the loop's swing does not fit the OTA's
  SNDR by budget 65.2 dB at fs/125, at best 66.1 dB at sf/-40; row 2's worst error 0.0988 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in   pole
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV    MHz
  tt/-40     -77.2   -80.5   -79.9   -78.1   -75.6  -226.7    66.1    78.97     73
  tt/27      -76.1   -79.4   -78.9   -77.9   -75.6  -201.7    65.7    85.46     55
  tt/125     -74.8   -78.1   -77.6   -77.8   -75.6  -172.8    65.1    94.37     42
  ss/-40     -77.6   -81.0   -80.3   -78.2   -75.6  -210.1    66.2    76.49     76
  ss/27      -76.6   -79.9   -79.3   -78.0   -75.6  -186.8    65.9    82.52     57
  ss/125     -75.3   -78.6   -78.1   -77.7   -75.6  -159.7    65.3    91.16     43
  ff/-40     -76.6   -79.9   -79.4   -78.1   -75.6  -247.5    65.9    81.68     70
  ff/27      -75.6   -78.8   -78.4   -77.9   -75.6  -218.3    65.5    89.14     53
  ff/125     -74.3   -77.6   -77.1   -77.8   -75.6  -188.3    64.9    98.29     40
  sf/-40     -77.1   -80.5   -79.8   -78.3   -75.6  -226.5    66.1    78.63     79
  sf/27      -76.0   -79.4   -78.8   -77.9   -75.6  -198.9    65.6    85.99     59
  sf/125     -74.8   -78.1   -77.5   -77.8   -75.6  -171.6    65.1    94.72     44
  fs/-40     -77.2   -80.5   -80.0   -78.1   -75.6  -230.6    66.1    78.63     65
  fs/27      -76.2   -79.4   -79.0   -78.0   -75.6  -204.8    65.7    84.76     50
  fs/125     -74.9   -78.1   -77.7   -77.8   -75.6  -174.9    65.2    93.82     39

Targets of the OTA sizing at the chosen point S12:
  gain at least 50 dB (SNDR by budget at the worst point: 85.2 dB at 59.7 dB, 85.2 dB at 50 dB)
  white noise at most 13.1 nV/rtHz at the input, the template's noise factor at the worst point
  flicker noise at most 1.63 uV rms in bins 2 to 8 at the input, to keep its line at -103 dBFS (the template gives 2.66 uV)
  gm of the pair at least 431 uS for phase A and 175 uS for phase B at every corner point
  tail 57.8 uA, slew current 28.9 uA, core current 86.6 uA from vdd
  output capacitance at most 0.31 pF, and at most -31.6 uA of overhead in row 5's 60 uA
  row 2 with the model's own step count: 0.0969 % at ss/125 in phase A
```
