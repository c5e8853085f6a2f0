<!-- Written by `dipsit closure --report design/dsm.report.md` (tcl/dipsit/closure.tcl) -->
# dipsit_dsm: the closure

The closure sizes the modulator's capacitors, the OTA's roles and current and the lines beside it at
the fifteen corner points (design description, sections How the tool sizes the readout and The closure
at row 5). Each family of the shared realisation is searched from its base, one axis at a time, and the
paper's realisation is kept as a record. The printout below is the tool's own, and the verdict under it
is drawn from the same figures.

## Verdict

Points V52, V55, V56, V58, V59 meet rows 2, 4, 5 and 6 together.
Family S reaches 78.8 uA at S59 with each tail raised by the tolerance.
Family V reaches 57.2 uA at V59 with each tail raised by the tolerance.
The chosen point V59 is shared with one input set, FS 0.75 V, unit 14 um, Cin 2, C1 6 Cin, C2 0.5 C1, g 0.125, c 0.3125, fold 0.75, pair at gm/ID 20 and L 1.5 um, sources at gm/ID 14 and L 4 um, sinks at gm/ID 14 and L 2 um, fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5, source_l 4 from its family's base.
It meets row 2, row 4, row 5, row 6 and misses no row. Its SNDR by budget is 85.8 dB at fs/125, its block current 57.2 uA at the raised tail.

The paper's realisation at its best point, P0, reads 65.1 dB by budget at fs/125. This is the
second attempt of row 4's route in that realisation, after its first cut's 69.6 dB SQNR alone
(Study of the reference paper's loop, section Row 4's route in the paper's realisation).

## Printout

```
Closure of dipsit_dsm at the fifteen corner points

OTA of a design point: the pair nfet_01v8_lvt, the folding sources and cascodes pfet_01v8_lvt and the sinks nfet_01v8_lvt, each at
the gm/ID and L the point sets, at its density of tt and 27 C at every corner point. The second pole
comes from one operating point of the pair, a folding source and a cascode at each corner point.
0.3 pF of output capacitance, the divider's shunts and body included. The loop runs at 59.7 dB of OTA gain.
Row 5 counts each phase's tail raised by 10 %, the settling model's tolerance: its worst current error
against ngspice at the probe is 0.0 %, and no less than 10 % is taken.

Family S, two alternating input sets, base shared, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 1, pair at gm/ID 18 and L 2 um, sources at gm/ID 14 and L 3 um, sinks at gm/ID 14 and L 2 um, at most 60 points:

  point        beta  tail A  tail B  total raised    area   SNDR worst point thermal flicker  quant settle  rows     change
            ss 125      uA      uA     uA     uA     um2     dB of row 4      dBFS   dBFS   dBFS   dBFS  met      
  S0   0.768/0.712    43.0    22.2   94.0  102.6   50410   84.4 fs/125       -91.9  -96.9 -102.4 -231.9  2 - - -  base
  S1   0.770/0.715    40.6    22.0   90.1   98.2   50016   82.9 fs/125       -90.3  -95.1 -102.4 -220.2  2 - - -  fs 0.75
  S2   0.766/0.709    45.5    22.5   98.4  107.5   50827   85.7 fs/125       -93.2  -98.4 -102.4 -245.3  2 4 - -  fs 1.05
  S3   0.766/0.708    35.7    20.4   81.0   88.1   44789   83.4 fs/125       -90.8  -95.9 -102.7 -219.6  2 - - 6  unit 14
  S4   0.770/0.714    51.5    24.3  109.9  120.2   56753   85.3 fs/125       -92.9  -97.7 -102.3 -244.5  2 4 - -  unit 18
  S5   0.760/0.697    27.6    18.3   72.0   77.5   37356   81.8 fs/125       -88.9  -94.5 -104.0 -203.1  2 - - 6  cin 1
  S6   0.771/0.716    59.0    26.2  124.3  136.1   63544   86.0 fs/125       -93.6  -98.4 -102.2 -252.0  2 4 - -  cin 3
  S7   0.713/0.687    42.6    21.3   92.8  101.3   46153   84.4 fs/125       -91.8  -96.8 -103.3 -231.3  - - - 6  k 6
  S8   0.804/0.726    44.6    23.6   97.1  106.1   54913   84.6 fs/125       -92.0  -97.0 -103.7 -237.3  2 - - -  k 10
  S9   0.772/0.805    37.8    16.9   84.8   92.4   48769   84.3 fs/125       -91.6  -96.5 -105.4 -231.7  2 - - 6  g 0.125
  S10  0.761/0.578    53.2    33.2  113.0  123.7   53632   84.9 fs/125       -92.3  -97.4 -103.3 -234.3  2 - - -  g 0.5
  S11  0.770/0.698    40.6    20.3   89.9   98.0   48361   84.3 fs/125       -91.8  -96.7 -103.4 -232.8  2 - - 6  c2 0.375
  S12  0.765/0.726    47.7    26.2  102.6  112.1   54549   84.6 fs/125       -92.1  -97.1 -102.2 -230.4  2 - - -  c2 0.75
  S13  0.768/0.711    42.8    22.2   93.6  102.2   50383   84.5 fs/125       -91.9  -96.9 -104.8 -232.8  2 - - -  c 0.3125
  S14  0.768/0.712    43.5    22.2   94.8  103.5   50474   84.4 fs/125       -91.9  -96.9 -102.1 -235.4  2 - - -  c 0.4375
  S15  0.765/0.707    47.0    22.2   89.2   97.4   49964   84.8 fs/125       -92.1  -97.9 -102.4 -256.7  2 - - 6  fold 0.875
  S16  0.758/0.695    56.9    23.2   91.0   99.5   50040   85.1 fs/125       -92.3  -99.4 -102.4 -372.0  2 4 - -  fold 0.75
  S17            -     inf    27.8      -      -       -      - -                -      -      -      -  - - - -  fold 0.625
  S18  0.759/0.695    56.3    23.1   90.2   98.6   49980   85.3 fs/125       -92.3  -99.3 -104.8 -372.5  2 4 - 6  c 0.3125, fold 0.75
  S19  0.762/0.701    51.0    22.4   82.8   90.5   49354   83.8 fs/125       -90.7  -97.5 -104.8 -302.9  2 - - 6  fs 0.75, c 0.3125, fold 0.75
  S20  0.755/0.689    61.5    23.8   97.6  106.8   50594   86.5 fs/125       -93.5 -100.9 -104.8 -369.4  2 4 - -  fs 1.05, c 0.3125, fold 0.75
  S21  0.756/0.690    46.2    21.2   75.9   82.8   44375   84.2 fs/125       -91.1  -98.3 -104.0 -323.2  2 - - 6  unit 14, c 0.3125, fold 0.75
  S22  0.760/0.697    68.5    25.5  108.0  118.3   56363   86.1 fs/125       -93.3 -100.3 -102.6 -374.6  2 4 - -  unit 18, c 0.3125, fold 0.75
  S23  0.751/0.682    33.6    18.5   59.0   64.0   36780   82.5 fs/125       -89.3  -96.7 -104.3 -251.2  2 - - 6  cin 1, c 0.3125, fold 0.75
  S24  0.761/0.698    80.4    28.0  125.5  137.6   63342   86.7 fs/125       -94.0 -101.0 -102.2 -372.0  2 4 - -  cin 3, c 0.3125, fold 0.75
  S25  0.703/0.666    55.7    22.5   89.1   97.5   45727   85.2 fs/125       -92.2  -99.3 -105.0 -375.7  2 4 - 6  k 6, c 0.3125, fold 0.75
  S26  0.708/0.759    48.7    16.3   79.1   86.4   44264   85.0 fs/125       -92.0  -99.0 -105.1 -340.1  2 4 - 6  k 6, g 0.125, c 0.3125, fold 0.75
  S27  0.710/0.734    47.0    15.4   76.8   83.8   42967   84.9 fs/125       -91.9  -98.9 -104.9 -326.1  2 - - 6  k 6, g 0.125, c2 0.375, c 0.3125, fold 0.75
  S28  0.706/0.787    51.5    18.3   83.1   90.9   46874   85.1 fs/125       -92.1  -99.1 -104.7 -350.6  2 4 - 6  k 6, g 0.125, c2 0.75, c 0.3125, fold 0.75
  S29  0.709/0.759    48.2    16.3   78.5   85.7   44209   84.9 fs/125       -92.0  -99.0 -103.8 -329.2  2 - - 6  k 6, g 0.125, c 0.25, fold 0.75
  S30  0.708/0.760    48.7    16.3   79.1   86.4   44258   85.0 fs/125       -92.0  -99.0 -105.4 -335.2  2 4 - 6  k 6, g 0.125, fold 0.75
  S31            -     inf    18.4      -      -       -      - -                -      -      -      -  - - - -  k 6, g 0.125, c 0.3125, fold 0.625
  S32  0.715/0.774    40.6    16.1   78.8   85.9   44258   84.6 fs/125       -91.8  -97.5 -105.1 -246.3  2 - - 6  k 6, g 0.125, c 0.3125, fold 0.875
  S33  0.720/0.787    51.0    17.8   83.1   90.8   44417   84.8 fs/125       -92.0  -97.8 -105.1 -297.8  2 - - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 16
  S34  0.687/0.711    47.2    15.3   76.5   83.6   44300   85.0 fs/125       -91.8  -99.6 -105.1 -371.3  2 - - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20
  S35  0.726/0.801    48.2    16.0   78.4   85.7   44081   85.1 fs/125       -92.2  -98.5 -105.1 -339.2  2 4 - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5
  S36  0.725/0.799    49.7    16.5   80.6   88.1   41750   85.2 fs/125       -92.3  -98.4 -105.1 -292.2  - - - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_gmid 12
  S37            -     inf    15.0      -      -       -      - -                -      -      -      -  - - - -  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_gmid 16
  S38  0.726/0.800    48.7    16.2   79.1   86.4   41747   85.0 fs/125       -92.2  -98.2 -105.1 -317.4  2 4 - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 2
  S39  0.726/0.801    47.7    15.8   77.8   84.9   47162   85.1 fs/125       -92.2  -98.6 -105.1 -372.1  2 4 - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S40  0.726/0.801    47.7    15.8   78.1   85.3   47138   85.0 fs/125       -92.2  -97.9 -105.1 -372.1  - - - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4, sink_gmid 12
  S41  0.726/0.801    47.7    15.8   77.8   85.0   47201   85.2 fs/125       -92.1  -99.2 -105.1 -372.1  2 4 - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4, sink_gmid 16
  S42  0.726/0.801    47.7    15.8   76.7   83.9   47134   84.9 fs/125       -92.2  -97.5 -105.1 -372.1  2 - - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4, sink_l 1.5
  S43  0.726/0.801    47.7    15.8   82.7   89.9   47241   85.3 fs/125       -92.2  -99.6 -105.1 -372.1  2 4 - 6  k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4, sink_l 3
  S44  0.728/0.807    43.2    15.5   71.9   78.4   46350   83.5 fs/125       -90.6  -96.7 -105.1 -296.6  2 - - 6  fs 0.75, k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S45  0.724/0.796    52.1    16.2   83.8   91.6   47960   86.4 fs/125       -93.5 -100.2 -105.1 -368.1  - - - 6  fs 1.05, k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S46  0.724/0.796    39.8    14.9   66.8   72.7   42325   84.0 fs/125       -91.1  -97.7 -103.3 -311.7  2 - - 6  unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S47  0.728/0.805    56.3    16.8   90.2   98.6   52525   85.9 fs/125       -93.2  -99.4 -103.3 -379.0  2 4 - -  unit 18, k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S48  0.720/0.785    30.6    13.8   57.2   61.8   35972   82.4 fs/125       -89.3  -96.4 -102.6 -251.4  2 - - 6  cin 1, k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S49  0.728/0.807    64.7    17.8  102.4  112.1   58365   86.7 fs/125       -93.9 -100.0 -104.7 -372.5  2 4 - -  cin 3, k 6, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S50  0.638/0.760    50.0    15.8   80.6   88.1   43539   85.1 fs/125       -92.1  -98.8 -105.3 -386.7  - - - 6  k 4, g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S51  0.780/0.823    46.7    16.3   76.7   83.7   51019   85.1 fs/125       -92.2  -98.5 -105.0 -376.1  2 4 - -  g 0.125, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S52  0.723/0.704    54.3    21.8   87.1   95.3   48992   85.4 fs/125       -92.4  -99.0 -105.0 -370.4  2 4 - 6  k 6, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S53  0.727/0.785    46.0    14.8   75.5   82.4   45763   85.0 fs/125       -92.1  -98.5 -104.9 -372.3  2 4 - 6  k 6, g 0.125, c2 0.375, c 0.3125, fold 0.75, pair_l 1.5, source_l 4
  S54  0.727/0.786    45.3    14.7   74.5   81.3   45638   85.0 fs/125       -92.1  -98.4 -103.8 -367.6  2 - - 6  k 6, g 0.125, c2 0.375, c 0.25, fold 0.75, pair_l 1.5, source_l 4
  S55  0.727/0.786    46.5    14.9   76.1   83.1   45846   85.0 fs/125       -92.1  -98.5 -105.2 -371.2  - - - 6  k 6, g 0.125, c2 0.375, fold 0.75, pair_l 1.5, source_l 4
  S56            -     inf    16.4      -      -       -      - -                -      -      -      -  - - - -  k 6, g 0.125, c2 0.375, c 0.3125, fold 0.625, pair_l 1.5, source_l 4
  S57  0.731/0.797    38.4    14.7   75.6   82.3   45697   84.6 fs/125       -91.9  -97.1 -104.9 -248.8  2 - - 6  k 6, g 0.125, c2 0.375, c 0.3125, fold 0.875, pair_l 1.5, source_l 4
  S58  0.734/0.807    48.2    16.3   79.4   86.6   46090   84.6 fs/125       -92.1  -96.8 -104.9 -308.5  2 - - 6  k 6, g 0.125, c2 0.375, c 0.3125, fold 0.75, pair_gmid 16, pair_l 1.5, source_l 4
  S59  0.715/0.748    44.1    13.7   72.2   78.8   45553   85.2 fs/125       -92.1  -99.8 -104.9 -357.5  2 4 - 6  k 6, g 0.125, c2 0.375, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5, source_l 4

  No point of the base's single changes meets rows 2, 4 and 6. The walk along the changes that
  gain the most SNDR per uA, then save the most area per dB: S15, S16, S17, S18.
  Started at S18, 98.6 uA at the raised tail; path S18 (98.6) to S25 (97.5) to S26 (86.4) to S35 (85.7) to S39 (84.9) to S53 (82.4) to S59 (78.8); least S59, 78.8 uA, 85.2 dB by budget.
  The search stopped at its count of 60 design points.

Family V, one input set, base shared with one input set, FS 0.9 V, unit 16 um, Cin 2, C1 8 Cin, C2 0.5 C1, g 0.25, c 0.375, fold 1, pair at gm/ID 18 and L 2 um, sources at gm/ID 14 and L 3 um, sinks at gm/ID 14 and L 2 um, at most 60 points:

  point        beta  tail A  tail B  total raised    area   SNDR worst point thermal flicker  quant settle  rows     change
            ss 125      uA      uA     uA     uA     um2     dB of row 4      dBFS   dBFS   dBFS   dBFS  met      
  V0   0.855/0.719    37.2    22.3   82.2   89.6   46858   87.6 fs/125       -95.1 -101.1 -103.0 -263.8  2 4 - 6  base
  V1   0.857/0.722    34.6    22.1   78.1   85.0   46427   86.2 fs/125       -93.5  -99.4 -103.0 -243.9  2 4 - 6  fs 0.75
  V2   0.852/0.715    40.0    22.6   86.9   94.9   47320   88.7 fs/125       -96.3 -102.6 -103.0 -289.6  2 4 - 6  fs 1.05
  V3   0.852/0.715    31.0    20.4   74.6   80.8   41970   86.6 fs/125       -93.9 -100.1 -103.8 -243.2  2 4 - 6  unit 14
  V4   0.856/0.721    44.6    24.5   95.7  104.6   52402   88.3 fs/125       -96.1 -102.0 -102.3 -289.6  2 4 - -  unit 18
  V5             -    24.0    18.4      -      -       -      - -                -      -      -      -  - - - -  cin 1
  V6   0.858/0.723    50.8    26.3  107.4  117.5   58295   89.1 fs/125       -96.8 -102.7 -103.6 -305.9  2 4 - -  cin 3
  V7   0.817/0.697    35.9    21.2   79.5   86.7   42454   87.3 fs/125       -94.9 -101.1 -102.0 -261.1  - - - 6  k 6
  V8   0.879/0.732    38.8    23.6   85.2   92.9   51358   87.6 fs/125       -95.2 -101.2 -102.2 -266.7  2 4 - -  k 10
  V9   0.860/0.815    31.7    16.9   75.4   81.8   45168   87.4 fs/125       -94.7 -100.8 -104.3 -257.7  2 4 - 6  g 0.125
  V10  0.847/0.583    46.5    33.2   99.6  108.9   49932   87.9 fs/125       -95.5 -101.5 -103.1 -260.0  2 4 - 6  g 0.5
  V11  0.857/0.708    34.3    20.2   77.2   84.0   44713   87.5 fs/125       -94.9 -101.0 -103.6 -257.7  2 4 - 6  c2 0.375
  V12  0.851/0.731    41.7    26.3   90.3   98.6   50963   87.8 fs/125       -95.3 -101.3 -103.6 -259.9  2 4 - -  c2 0.75
  V13  0.856/0.719    36.3    22.2   80.6   87.9   46710   87.6 fs/125       -95.1 -101.1 -103.7 -256.8  2 4 - 6  c 0.3125
  V14  0.855/0.720    37.2    22.2   82.2   89.6   46848   87.5 fs/125       -95.1 -101.1 -102.8 -263.8  2 4 - 6  c 0.4375
  V15  0.851/0.713    41.9    22.4   79.8   87.2   46654   87.8 fs/125       -95.2 -102.1 -103.0 -322.3  2 4 - 6  fold 0.875
  V16  0.854/0.718    29.0    20.2   72.7   78.5   41636   85.2 fs/125       -92.4  -98.4 -103.8 -227.7  2 4 - 6  fs 0.75, unit 14
  V17            -    24.3    18.7      -      -       -      - -                -      -      -      -  - - - -  fs 0.75, unit 12
  V18            -    20.2    17.5      -      -       -      - -                -      -      -      -  - - - -  fs 0.75, unit 14, cin 1
  V19  0.858/0.724    38.4    23.2   84.6   92.3   50450   86.8 fs/125       -94.1  -99.9 -104.8 -255.2  2 4 - -  fs 0.75, unit 14, cin 3
  V20  0.816/0.696    28.1    19.4   70.9   76.5   38186   85.0 fs/125       -92.3  -98.4 -102.0 -224.2  2 - - 6  fs 0.75, unit 14, k 6
  V21  0.879/0.732    29.8    21.2   74.3   80.3   45115   85.2 fs/125       -92.5  -98.5 -102.9 -227.4  2 4 - 6  fs 0.75, unit 14, k 10
  V22  0.859/0.813    25.2    15.8   68.6   73.7   40396   84.8 fs/125       -92.0  -98.1 -102.2 -222.6  2 - - 6  fs 0.75, unit 14, g 0.125
  V23  0.847/0.583    35.7    29.2   80.5   87.6   43956   85.6 fs/125       -92.8  -98.8 -104.3 -228.5  2 4 - 6  fs 0.75, unit 14, g 0.5
  V24  0.856/0.707    27.1    18.8   70.8   76.3   40019   85.0 fs/125       -92.2  -98.3 -102.8 -225.3  2 - - 6  fs 0.75, unit 14, c2 0.375
  V25  0.850/0.731    32.4    23.2   76.8   83.3   44844   85.4 fs/125       -92.6  -98.6 -104.8 -228.6  2 4 - 6  fs 0.75, unit 14, c2 0.75
  V26  0.855/0.718    28.4    20.2   72.3   78.0   41545   85.2 fs/125       -92.4  -98.4 -104.4 -223.8  2 4 - 6  fs 0.75, unit 14, c 0.3125
  V27  0.852/0.715    30.7    20.1   66.6   72.0   41205   85.5 fs/125       -92.5  -99.3 -104.4 -243.5  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875
  V28  0.863/0.729    32.7    22.2   71.6   77.3   41406   85.4 fs/125       -92.6  -98.6 -104.4 -234.6  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 16
  V29  0.834/0.689    29.5    18.6   60.4   65.6   41161   85.3 fs/125       -92.3  -99.4 -104.4 -252.9  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20
  V30  0.857/0.721    28.7    17.9   61.9   66.9   40932   85.8 fs/125       -92.8 -100.3 -104.4 -256.2  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, pair_l 1.5
  V31  0.763/0.597    31.5    20.8   63.6   69.1   41867   83.6 fs/125       -90.9  -96.3 -104.4 -242.9  2 - - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, pair_l 3
  V32  0.832/0.687    30.3    19.2   61.5   66.8   39436   85.3 fs/125       -92.4  -99.1 -104.4 -238.3  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, source_gmid 12
  V33  0.837/0.694    27.4    17.4   61.2   66.0   44712   85.3 fs/125       -92.2  -99.5 -104.4 -314.9  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, source_gmid 16
  V34  0.833/0.688    29.6    18.8   60.6   65.8   39485   85.2 fs/125       -92.3  -99.0 -104.4 -247.8  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, source_l 2
  V35  0.834/0.689    29.2    18.4   62.4   67.5   43356   85.3 fs/125       -92.3  -99.6 -104.4 -257.6  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, source_l 4
  V36  0.834/0.689    29.5    18.6   60.4   65.6   41138   85.1 fs/125       -92.3  -98.1 -104.4 -252.9  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, sink_gmid 12
  V37  0.834/0.689    29.5    18.6   64.1   69.3   41197   85.4 fs/125       -92.2 -100.5 -104.4 -252.9  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, sink_gmid 16
  V38  0.834/0.689    29.5    18.6   57.8   63.0   41135   85.0 fs/125       -92.3  -97.6 -104.4 -252.9  2 - - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, sink_l 1.5
  V39  0.834/0.689    29.5    18.6   83.6   88.7   41234   85.5 fs/125       -92.3 -101.3 -104.4 -252.9  2 4 - 6  fs 0.75, unit 14, c 0.3125, fold 0.875, pair_gmid 20, sink_l 3
  V40  0.838/0.695    26.9    18.4   61.0   65.7   40777   83.5 fs/125       -90.4  -97.4 -104.4 -229.7  2 - - 6  fs 0.6, unit 14, c 0.3125, fold 0.875, pair_gmid 20
  V41  0.829/0.682    32.0    18.9   63.6   69.2   41534   86.7 fs/125       -93.8 -101.0 -104.4 -279.5  2 4 - 6  unit 14, c 0.3125, fold 0.875, pair_gmid 20
  V42  0.827/0.680    24.3    17.3   57.7   62.0   36994   84.0 fs/125       -90.9  -98.2 -104.1 -228.6  2 - - 6  fs 0.75, unit 12, c 0.3125, fold 0.875, pair_gmid 20
  V43  0.837/0.694    35.5    20.2   69.3   75.5   45915   86.3 fs/125       -93.4 -100.5 -103.7 -280.8  2 4 - 6  fs 0.75, c 0.3125, fold 0.875, pair_gmid 20
  V44            -    20.0    16.3      -      -       -      - -                -      -      -      -  - - - -  fs 0.75, unit 14, cin 1, c 0.3125, fold 0.875, pair_gmid 20
  V45  0.839/0.696    39.8    21.3   76.1   83.1   49942   86.9 fs/125       -94.1 -101.1 -104.3 -305.9  2 4 - 6  fs 0.75, unit 14, cin 3, c 0.3125, fold 0.875, pair_gmid 20
  V46  0.790/0.658    29.3    18.1   59.7   64.9   37836   85.2 fs/125       -92.2  -99.4 -104.5 -255.0  2 4 - 6  fs 0.75, unit 14, k 6, c 0.3125, fold 0.875, pair_gmid 20
  V47  0.797/0.749    25.9    14.2   57.9   62.4   36834   85.0 fs/125       -91.9  -99.3 -105.0 -246.5  2 4 - 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.875, pair_gmid 20
  V48  0.799/0.721    25.1    13.8   57.3   61.7   35860   84.8 fs/125       -91.8  -99.2 -102.7 -245.0  2 - - 6  fs 0.75, unit 14, k 6, g 0.125, c2 0.375, c 0.3125, fold 0.875, pair_gmid 20
  V49  0.794/0.778    27.7    15.3   59.6   64.5   38895   85.1 fs/125       -92.1  -99.3 -104.7 -252.1  2 4 - 6  fs 0.75, unit 14, k 6, g 0.125, c2 0.75, c 0.3125, fold 0.875, pair_gmid 20
  V50  0.798/0.748    25.8    14.2   57.8   62.4   36818   84.9 fs/125       -91.9  -99.3 -103.5 -244.7  2 - - 6  fs 0.75, unit 14, k 6, g 0.125, c 0.25, fold 0.875, pair_gmid 20
  V51  0.796/0.748    26.3    14.2   58.2   62.8   36889   84.9 fs/125       -91.9  -99.3 -103.4 -249.3  2 - - 6  fs 0.75, unit 14, k 6, g 0.125, fold 0.875, pair_gmid 20
  V52  0.786/0.728    31.4    14.1   53.9   58.6   36901   85.3 fs/125       -92.0 -100.6 -105.0 -359.5  2 4 5 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20
  V53  0.810/0.771    32.4    15.2   58.0   62.9   36876   85.5 fs/125       -92.3 -100.4 -105.0 -314.7  2 4 - 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75
  V54  0.742/0.657    31.0    13.9   52.9   57.6   37139   84.6 fs/125       -91.4  -99.7 -105.0 -328.1  2 - 5 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 22
  V55  0.815/0.781    30.7    13.6   53.0   57.6   36694   85.8 fs/125       -92.5 -101.3 -105.0 -374.2  2 4 5 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5
  V56  0.814/0.778    31.9    14.1   54.4   59.2   35222   85.8 fs/125       -92.6 -101.1 -105.0 -300.0  2 4 5 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5, source_gmid 12
  V57            -     inf    12.7      -      -       -      - -                -      -      -      -  - - - -  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5, source_gmid 16
  V58  0.815/0.780    31.0    13.7   53.4   58.0   35207   85.7 fs/125       -92.5 -101.0 -105.0 -331.2  2 4 5 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5, source_l 2
  V59  0.816/0.782    30.4    13.5   52.6   57.2   38658   85.8 fs/125       -92.5 -101.5 -105.0 -359.9  2 4 5 6  fs 0.75, unit 14, k 6, g 0.125, c 0.3125, fold 0.75, pair_gmid 20, pair_l 1.5, source_l 4

  Started at V3, 80.8 uA at the raised tail; path V3 (80.8) to V16 (78.5) to V26 (78.0) to V27 (72.0) to V29 (65.6) to V46 (64.9) to V47 (62.4) to V52 (58.6) to V55 (57.6) to V59 (57.2); least V59, 57.2 uA, 85.8 dB by budget.
  The search stopped at its count of 60 design points.

The paper's realisation, the record of row 4's route in it, with today's roles:

  point        beta  tail A  tail B  total raised    area   SNDR worst point thermal flicker  quant settle  rows     change
            ss 125      uA      uA     uA     uA     um2     dB of row 4      dBFS   dBFS   dBFS   dBFS  met      
  P0         0.276    88.3       -  181.2  198.8   55227   65.1 fs/125       -74.9  -77.8  -75.5 -174.9  2 - - -  resampled, FS 0.6 V, unit 16 um, Cin 1, Ci 8 Cin
  P1         0.280   139.9       -  284.5  312.5   82108   65.9 ff/-40       -79.6  -80.3  -73.6 -262.3  - - - -  resampled, FS 0.6 V, unit 16 um, Cin 2, Ci 8 Cin
  P2         0.281   243.4       -  491.9  540.6  135840   67.8 fs/125       -80.8  -82.5  -75.5 -183.8  - - - -  resampled, FS 0.6 V, unit 16 um, Cin 4, Ci 8 Cin
  P3         0.279   142.1       -  288.9  317.3   82470   66.8 ff/-40       -83.1  -83.9  -73.6 -264.9  - - - -  resampled, FS 0.9 V, unit 16 um, Cin 2, Ci 8 Cin

  S17 refused: the error of phase A at tt/125 rises from 0.01212 % at 97.91 uA to 0.01985 % at 100.5 uA
  S31 refused: the error of phase A at tt/125 rises from 0.01083 % at 83.84 uA to 0.01152 % at 84.71 uA
  S37 refused: the error of phase A at tt/125 rises from 0.01166 % at 42.79 uA to 0.02142 % at 43.68 uA
  S56 refused: the error of phase A at tt/125 rises from 0.005901 % at 76.38 uA to 0.02328 % at 79.61 uA
  V5 refused: overhead: the sinks' 140 uS reach the CM loop's crossover only at 1.11 times their current
  V17 refused: overhead: the sinks' 142.2 uS reach the CM loop's crossover only at 1.12 times their current
  V18 refused: overhead: the sinks' 141.4 uS reach the CM loop's crossover only at 1.07 times their current
  V44 refused: overhead: the sinks' 123.9 uS reach the CM loop's crossover only at 1.10 times their current
  V57 refused: the error of phase A at tt/125 rises from 0.04332 % at 27.99 uA to 0.04409 % at 28.14 uA

  beta is each phase's feedback factor at ss and 125 C with the pair's gate, tail A and tail B the OTA's
  tail current that row 2 needs in each phase at every corner point, total the block's current with the
  overhead lines, raised the same with each tail raised by the tolerance, which row 5 judges. area is the
  MIM array of both halves with today's OTA, the growth of its core devices, W (L + 1 um) over today's, and
  today's OTA again for the rest. SNDR is the budget's at -6 dBFS at
  the worst corner point of row 4, with its four lines there. rows met lists the rows of 2, 4, 5 and 6
  that the point meets; row 4 counts as met at 85 dB by budget, the closure's floor for one record's
  scatter, and rows 2 and 4 ask the loop's swing to fit the OTA's at every point. Each capacitor is drawn
  as whole units and, for what is left of a unit, one square plate of its own, valued by the kit's MIM
  equation at each capacitor setting, and each corner point takes the loop rebuilt at its setting.

Chosen point V59: shared with one input set, FS 0.75 V, unit 14 um, Cin 2, C1 6 Cin, C2 0.5 C1, g 0.125, c 0.3125, fold 0.75, pair at gm/ID 20 and L 1.5 um, sources at gm/ID 14 and L 4 um, sinks at gm/ID 14 and L 2 um
  rows met: 2 yes (margin 0.0078 %), 4 yes (margin 5.8 dB), 5 yes (margin 2.8 uA), 6 yes (margin 11342 um2)
  drawn, in units: c1 12, input 2, c2 6, sample a plate of 12.105 by 12.105 um (0.75029), dac_b a plate of 6.345 by 6.345 um (0.21108)
  setting         m1        m2        c   radius        b       b1        g   SQNR
  nominal   -1.68794   0.68794  0.31206  0.55862  0.16667  0.16667  0.12505   99.0
  high      -1.70520   0.70520  0.29480  0.54295  0.16667  0.16667  0.12525   99.2
  low       -1.66183   0.66183  0.33817  0.58152  0.16667  0.16667  0.12475   98.9
  SNDR by budget 85.8 dB at fs/125, at best 87.6 dB at sf/-40; row 2's worst error 0.0922 % at ss/125
  point    thermal    kT/C   white flicker   quant  settle    SNDR   rms in   pole
              dBFS    dBFS    dBFS    dBFS    dBFS    dBFS      dB       uV    MHz
  tt/-40     -94.7   -97.1   -98.6  -101.7  -105.0  -366.6    87.6    10.65     65
  tt/27      -93.7   -96.0   -97.6  -101.6  -105.0  -355.7    86.8    11.80     49
  tt/125     -92.5   -94.7   -96.4  -101.5  -105.0  -371.7    85.7    13.39     37
  ss/-40     -95.3   -97.6   -99.1  -101.9  -105.2  -329.7    88.1    10.08     67
  ss/27      -94.2   -96.5   -98.2  -101.9  -105.2  -317.9    87.3    11.13     51
  ss/125     -93.0   -95.3   -96.9  -101.7  -105.2  -295.0    86.2    12.65     38
  ff/-40     -94.1   -96.5   -98.0  -101.5  -104.9  -406.7    87.1    11.33     62
  ff/27      -93.1   -95.4   -97.0  -101.3  -104.9  -408.2    86.2    12.60     47
  ff/125     -91.9   -94.2   -95.7  -101.2  -104.9  -381.6    85.2    14.30     36
  sf/-40     -94.7   -97.1   -98.5  -101.8  -105.0  -356.4    87.6    10.67     70
  sf/27      -93.7   -96.0   -97.5  -101.6  -105.0  -338.5    86.8    11.85     52
  sf/125     -92.4   -94.7   -96.3  -101.5  -105.0  -317.7    85.7    13.45     39
  fs/-40     -94.8   -97.1   -98.7  -101.7  -105.0  -388.4    87.6    10.61     59
  fs/27      -93.7   -96.0   -97.7  -101.7  -105.0  -418.1    86.8    11.73     45
  fs/125     -92.5   -94.7   -96.5  -101.5  -105.0  -359.9    85.8    13.35     35

The paper's realisation, best point P0: resampled, FS 0.6 V, unit 16 um, Cin 1, Ci 8 Cin
  rows met: 2 yes (margin 0.0016 %), 4 no (margin -14.9 dB), 5 no (margin -138.8 uA), 6 no (margin -5227 um2)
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

Overhead lines of V59, each at its worst corner point:
  bias branches 1.45 uA at ss/-40: sources 0.019 uA (VGS 0.714 V, 0.0459 uA/um), pcascode 0.147 uA (VGS 0.870 V, 0.35 uA/um), ncascode 1.281 uA (VGS 0.765 V, 3.05 uA/um)
  ibias 0.392 uA at tt/-40, a diode at the tail's density and the kit's least width
  CMFB amplifier 3.828 uA at ss/125: a diode of 0.766 uA and a pair's tail of 3.062 uA, the sinks' gate of 112.1 fF
    at 12.62 MHz, 0.63 of the sinks controlled at a gain of 2 from the tap to their gate;
    the CM loop over 2.80 to 3.65 pF of load crosses at 3.57 MHz with 64.3 degrees of
    margin, its gate pole at 2 times the one-pole crossover, and leaves 1.00 % of a step at the phase's end
  divider 0 uA: two res_xhigh_po_0p35 of 711 um, 4.46 to 6.03 Mohm, shunts of 17.1 fF, 13.2 fF of
    body on each output and 27.4 fF on the tap with the CMFB pair's gate
  switched nodes 1.36 uA at ff/-40: switches 1.138 uA, comparator 0.039 uA, flip flops 0.063 uA, phases 0.118 uA
  sum 7.02 uA

Devices of one side of the OTA at V59, widths at tt and 27 C:
  role          gm/ID      L        W     area  current
                          um       um      um2       uA
  pair           20.0    1.5    43.70     65.6    15.20
  fold_source    14.0      4   496.77   1987.1    22.81
  pcascode       13.9      2    64.81    129.6     7.60
  sink           14.0      2     7.90     15.8     7.60

Targets of the OTA sizing and the cells at the chosen point V59:
  gain at least 50 dB (SNDR by budget at the worst point: 85.8 dB at 59.7 dB, 85.8 dB at 50 dB)
  white noise at most 16.6 nV/rtHz at the input, the template's noise factor at the worst point
  flicker noise at most 3.23 uV rms in bins 2 to 8 at the input, the template's with the areas above
  gm of the pair at least 253 uS for phase A and 112 uS for phase B at every corner point
  tail 30.4 uA by the model and at most 33.5 uA in ngspice, slew current 15.2 uA, core current 45.6 uA
  output capacitance at most 0.31 pF, and the overhead lines' 7.02 uA
  row 5: 52.6 uA at the model's tail and 57.2 uA at the raised tail, against 60 uA
  row 2 with the model's own step count: 0.0922 % at ss/125 in phase A
```
