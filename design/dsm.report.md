<!-- Written by `dipsit closure --report design/dsm.report.md` (tcl/dipsit/closure.tcl) -->
# dipsit_dsm: the closure

The closure sizes the modulator's capacitors and the OTA's current in both realisations at
the fifteen corner points (design description, section How the tool sizes the readout).
Each design point changes one axis from its realisation's base. The printout below is
the tool's own, and the verdict under it is drawn from the same figures.

## Verdict

No design point meets rows 2, 4, 5 and 6 together.
The chosen point S12 is shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 0.75.
It meets row 2, row 4, row 6 and misses row 5. Its SNDR by budget is 85.1 dB at fs/125, its block current 102.3 uA.

The paper's realisation at its best point, P0, reads 65.1 dB by budget at fs/125. This is the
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
  S0  shared     0.9    16    2  1.045 0.768/0.712    43.0    22.2  103.0   44801    84.4 fs/125         -91.9  -96.9 -102.4 -231.9  2 - - 6
  S1  shared     0.6    16    2  1.045 0.772/0.718    38.2    21.7   93.4   44801    81.0 fs/125         -88.4  -93.0 -102.4 -208.4  2 - - 6
  S2  shared    0.75    16    2  1.045 0.770/0.715    40.6    22.0   98.3   44801    82.9 fs/125         -90.3  -95.1 -102.4 -220.2  2 - - 6
  S3  shared     0.9    16    1  0.523 0.760/0.697    27.6    18.3   72.1   34304    81.8 fs/125         -88.9  -94.5 -104.0 -203.1  2 - - 6
  S4  shared     0.9    16    3  1.568 0.771/0.716    59.0    26.2  134.9   55292    86.0 fs/125         -93.6  -98.4 -102.2 -252.0  2 4 - -
  S5  shared     0.9    16    2  1.045 0.624/0.642    42.6    20.5  102.1   36377    84.4 fs/125         -91.7  -96.9 -104.8 -223.7  - - - 6
  S6  shared     0.9    16    2  1.045 0.761/0.578    53.2    33.2  123.3   46340    84.9 fs/125         -92.3  -97.4 -103.3 -234.3  2 - - 6
  S7  shared     0.9    16    2  1.045 0.772/0.675    37.4    18.3   91.8   41432    84.2 fs/125         -91.6  -96.5 -104.0 -227.5  2 - - 6
  S8  shared     0.9    16    2  1.045 0.769/0.711    42.3    22.2  101.7   44820    84.5 fs/125         -91.9  -96.8 -103.4 -230.2  2 - - 6
  S9  shared     0.9    16    2  1.045 0.768/0.713    43.5    22.3  103.9   44781    84.2 fs/125         -91.9  -96.9 -100.1 -235.1  2 - - 6
  S10 shared     0.9    12    2  0.592 0.762/0.701    29.6    18.9   76.3   36498    82.2 fs/125         -89.5  -94.9 -101.5 -208.7  2 - - 6
  S11 shared     0.9    20    2  1.626 0.771/0.716    61.1    26.7  139.3   55178    86.2 fs/125         -93.8  -98.5 -104.0 -256.2  2 4 - -
  S12 shared     0.9    16    2  1.045 0.758/0.695    56.9    23.2  102.3   44801    85.1 fs/125         -92.3  -99.4 -102.4 -372.0  2 4 - 6
  V0  shared     0.9    16    2  1.045 0.855/0.719    37.2    22.3   91.4   42209    87.6 fs/125         -95.1 -101.1 -103.0 -263.8  2 4 - 6
  V1  shared     0.9    16    1  0.523 0.845/0.706    24.0    18.4   64.9   33008    84.9 fs/125         -92.0  -98.5 -102.7 -216.4  2 - - 6
  V2  shared     0.9    20    1  0.813 0.852/0.715    31.2    20.5   79.4   37561    86.7 fs/125         -94.0 -100.2 -103.6 -242.9  2 4 - 6
  V3  shared     0.9    12    2  0.592 0.848/0.709    25.8    18.9   68.5   34930    85.3 fs/125         -92.6  -99.0 -102.6 -223.4  2 4 - 6
  P0  resampled  0.6    16    1  0.523  0.276    88.3          193.6   42120    65.1 fs/125         -74.9  -77.8  -75.5 -174.9  2 - - 6
  P1  resampled  0.6    16    2  1.045  0.280   139.9          296.9   60452    65.9 ff/-40         -79.6  -80.3  -73.6 -262.3  - - - -
  P2  resampled  0.6    16    4  2.090  0.281   243.4          503.8   97050    67.8 fs/125         -80.8  -82.5  -75.5 -183.8  - - - -
  P3  resampled  0.9    16    2  1.045  0.279   142.1          301.2   60452    66.8 ff/-40         -83.1  -83.9  -73.6 -264.9  - - - -

  Cin is in units and in pF at tt, beta each phase's feedback factor at ss and 125 C with the pair's gate,
  tail A and tail B the OTA's tail current that row 2 needs in each phase at every corner point, total the
  block's current, area the MIM array of both halves with the OTA and as much again for the rest. SNDR is
  the budget's at -6 dBFS at the worst corner point of row 4, with its four lines there. rows met lists the
  rows of 2, 4, 5 and 6 that the point meets; row 4 counts as met at 85 dB by budget, the closure's floor for
  one record's scatter, and rows 2 and 4 ask the loop's swing to fit the OTA's at every point.
  Each capacitor is drawn as whole units and, for what is left of a unit, one square plate of its
  own, valued by the kit's MIM equation at each capacitor setting of the corners. Each corner point
  takes the loop rebuilt from the drawn values at its setting, and the chosen point below gives its
  m, c, the poles' radius sqrt(c), b, b1, g and the loop's median SQNR over seeds 1 to 20 at each.

Chosen point S12: shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 0.75
  rows met: 2 yes (margin 0.0024 %), 4 yes (margin 5.1 dB), 5 no (margin -42.3 uA), 6 yes (margin 5199 um2)
  drawn, in units: c1 16, input_0 2, input_1 2, dac_a2 2, c2 8, sample 2, dac_b a plate of 10.14 by 10.14 um (0.40631)
  setting         m1        m2        c   radius        b       b1        g   SQNR
  nominal   -1.62524   0.62524  0.37476  0.61218  0.12500  0.12500  0.25000   96.4
  high      -1.63360   0.63360  0.36640  0.60531  0.12500  0.12500  0.25000   97.0
  low       -1.61283   0.61283  0.38717  0.62223  0.12500  0.12500  0.25000   96.8
  SNDR by budget 85.1 dB at fs/125, at best 86.8 dB at sf/-40; row 2's worst error 0.0976 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in   pole
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV    MHz
  tt/-40     -94.5   -96.8   -98.4   -99.6  -102.4  -369.1    86.8    13.72     67
  tt/27      -93.5   -95.7   -97.4   -99.4  -102.4  -352.9    86.1    15.14     51
  tt/125     -92.2   -94.5   -96.1   -99.3  -102.4  -338.1    85.1    17.06     39
  ss/-40     -95.0   -97.3   -98.9   -99.8  -103.0  -324.6    87.3    13.03     69
  ss/27      -94.0   -96.2   -97.9   -99.6  -103.0  -303.8    86.5    14.35     52
  ss/125     -92.8   -95.0   -96.7   -99.4  -103.0  -276.1    85.6    16.18     40
  ff/-40     -93.9   -96.2   -97.7   -99.4  -102.8  -437.4    86.4    14.52     64
  ff/27      -92.9   -95.1   -96.7   -99.2  -102.8  -437.4    85.6    16.10     49
  ff/125     -91.6   -93.9   -95.5   -99.2  -102.8  -404.9    84.6    18.12     38
  sf/-40     -94.5   -96.8   -98.3   -99.7  -102.4  -361.8    86.8    13.71     72
  sf/27      -93.4   -95.7   -97.3   -99.4  -102.4  -335.0    86.0    15.21     54
  sf/125     -92.2   -94.5   -96.0   -99.3  -102.4  -313.4    85.1    17.12     41
  fs/-40     -94.6   -96.8   -98.5   -99.6  -102.4  -393.4    86.9    13.66     60
  fs/27      -93.5   -95.7   -97.5   -99.5  -102.4  -391.7    86.1    15.04     47
  fs/125     -92.3   -94.5   -96.2   -99.4  -102.4  -372.0    85.1    16.97     36

The paper's realisation, best point P0: resampled, FS 0.6 V, unit 16 um, Cin 1, Ci 8 Cin
  rows met: 2 yes (margin 0.0016 %), 4 no (margin -14.9 dB), 5 no (margin -133.6 uA), 6 yes (margin 7880 um2)
  drawn, in units: ci 8, input_0 1, input_1 1, dac_1 1 and a plate of 12.615 by 12.615 um (1.62499), dac_2 a plate of 12.615 by 12.615 um (0.62499), shaping_0 8, shaping_1 8
  setting         m1        m2        c   radius        b       b1        g   SQNR
  nominal   -1.62499   0.62499  0.37501  0.61238  0.12500  0.12500        -   69.5
  high      -1.62650   0.62650  0.37350  0.61115  0.12500  0.12500        -   71.2
  low       -1.62276   0.62276  0.37724  0.61420  0.12500  0.12500        -   68.7
  SNDR by budget 65.1 dB at fs/125, at best 66.1 dB at sf/-40; row 2's worst error 0.0984 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in   pole
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV    MHz
  tt/-40     -77.2   -80.5   -79.9   -78.1   -75.5  -226.7    66.0    78.97     73
  tt/27      -76.1   -79.4   -78.9   -77.9   -75.5  -201.7    65.6    85.46     55
  tt/125     -74.8   -78.1   -77.6   -77.8   -75.5  -172.8    65.1    94.37     42
  ss/-40     -77.6   -81.0   -80.3   -78.2   -77.2  -210.3    66.9    76.50     76
  ss/27      -76.6   -79.9   -79.3   -78.0   -77.2  -187.1    66.5    82.53     57
  ss/125     -75.3   -78.6   -78.1   -77.7   -77.2  -159.9    65.9    91.17     43
  ff/-40     -76.6   -79.9   -79.4   -78.1   -74.7  -248.0    65.5    81.67     70
  ff/27      -75.6   -78.8   -78.4   -77.9   -74.7  -218.8    65.1    89.13     53
  ff/125     -74.3   -77.6   -77.1   -77.8   -74.7  -188.8    64.6    98.27     40
  sf/-40     -77.1   -80.5   -79.8   -78.3   -75.5  -226.5    66.1    78.63     79
  sf/27      -76.0   -79.4   -78.8   -77.9   -75.5  -198.9    65.6    85.99     59
  sf/125     -74.8   -78.1   -77.5   -77.8   -75.5  -171.6    65.1    94.72     44
  fs/-40     -77.2   -80.5   -80.0   -78.1   -75.5  -230.6    66.1    78.63     65
  fs/27      -76.2   -79.4   -79.0   -78.0   -75.5  -204.8    65.7    84.76     50
  fs/125     -74.9   -78.1   -77.7   -77.8   -75.5  -174.9    65.1    93.82     39

Targets of the OTA sizing at the chosen point S12:
  gain at least 50 dB (SNDR by budget at the worst point: 85.1 dB at 59.7 dB, 85.2 dB at 50 dB)
  white noise at most 13.2 nV/rtHz at the input, the template's noise factor at the worst point
  flicker noise at most 1.64 uV rms in bins 2 to 8 at the input, to keep its line at -103 dBFS (the template gives 2.68 uV)
  gm of the pair at least 424 uS for phase A and 173 uS for phase B at every corner point
  tail 56.9 uA, slew current 28.4 uA, core current 85.3 uA from vdd
  output capacitance at most 0.31 pF, and at most -30.3 uA of overhead in row 5's 60 uA
  row 2 with the model's own step count: 0.0976 % at ss/125 in phase A
```
