# Design review: findings, cases and status

This table names each finding of the design review of the plan (R1 to R15), each case
of the second review (S1, S2, from issue 8), the test or run that answers it, and its
status. A status names the run that made its figure. "Open" means not answered yet; the
step of the plan that will answer it is named. Misses of the project's own tests and
probes are listed in section 3.

## 1. Design review of the plan

| ID | Finding (short) | Test or run that answers it | Status |
|---|---|---|---|
| R1 | The own-m rule overloads the loop at -6 dBFS (STF(1) = -1/sum(m)) | plan step 3 (issue 4): sum(m) = -1 rule test; SQNR of the chosen m at -6 dBFS | open: ntf.tcl is not built |
| R2 | a0 on the B3 ratio moves an NTF zero to z = a3 | plan steps 3 and 4 (issues 4, 5): NTF numerator test; a3 sweep 0.98 to 1.02 | open: not built |
| R3 | One vcm cannot bias an NMOS input pair and a PMOS CMFB pair at the cold corners | dipsit_ota has a separate input CM (the benches' vcmi) and an NMOS CMFB pair; rows 1 and 3 at ss, -40 C, 1.14 V in benches/ota_ac.sp and benches/ota_cm.sp | answered in the circuit: after extraction at ss, -40 C, 1.14 V, 64.83 dB and 3.65 mV (signoff run A of design/ota.report.md, section 9, rows ota_gain_points and ota_cm_points). Open part: the headroom check in ota.tcl (issue 6) |
| R4 | Row 2 was to be judged at the easiest feedback factor | plan step 6 (issue 6): the settling bench prints its feedback factor, capacitors from the sizes file | open: the settling bench is not written |
| R5 | kT/C of the B3 capacitors was referred with zero weight | plan step 5 (issue 6): noise.tcl against a hand calculation | open: not built |
| R6 | Rows 2, 4, 5, 6 may not close together | plan step 5 (issue 6): `dipsit closure` | open: not built |
| R7 | Alternating capacitor sets fold fs/2 noise into the band | plan step 4 (issue 5): behavioural fold at 0.1 % | open: not built |
| R8 | The SNDR budget and the record's 2.7 dB scatter | plan step 4 (issue 5): spectrum.tcl on shaped noise; `dipsit dsm --seeds 20` | open: not built |
| R9 | trnoise cannot be seeded in ngspice 45 | plan step 9: trrandom in the gate bench, `make sndr-trnoise` score | open: not built |
| R10 | lvt transmission gates nearly off near vcm at the cold corners | plan step 2 (issue 3): switch table against a direct run; row 4 at sf, -40 C | open: not built |
| R11 | The CMFB divider sets the gain; xhigh_po spans 1326 to 2696 ohm/sq | dipsit_ota's divider is sized at its worst sheet resistance (ff, 125 C: 1351.5 ohm/sq by the kit's equations, R_half = 14.95 Mohm), shunted by 0.51 pF MIMs counted in the load; row 1 at ff, 125 C | answered in the circuit: 60.81 dB at ff, 125 C after extraction (run A, design/ota.report.md, section 9); the least of the fifteen points is 59.74 dB at fs, 125 C. Open part: sheet resistance per corner in the tables (issue 3), the prediction with the divider (issue 6) |
| R12 | Quartering the pair's W may not fail rows 1 and 2 | the locked faults pair_w_quartered_gain and pair_w_quartered_settling with tests/faults/pair_w_quartered.patch | the finding holds for row 1: the design survives pair_w_quartered_gain. With xm1 and xm2 at 5 um, row 1 reads 56.215 dB at worst (tt, 125 C, sample 7; signoff run A of design/ota.report.md, section 8, faults check), 4.0 dB under the unfaulted 60.24 dB, and still meets the limit. Listed as a miss (section 3) and as pending row dipsit:faults:pair_w_quartered_gain; the design is not weakened. Row 2's fault waits for the settling bench (issue 6) |
| R13 | CI time | .ci/run prints its time | answered in part: .ci/run prints "CI time" (the closing note of issue 2 gives the clean-clone figure); the SNDR record time comes with plan step 9 |
| R14 | A float refusal in metres refuses the kit's own minimum; no upper bound | the netlist check compares sizes as integers on the 5 nm grid (tests/sizes.test, sizes-1.4: 0.42 um and 20.25 um read exactly; sizes-1.5: 0.352 um refused as off the grid) | answered in part: the kit-bin refusal (L 0.345 um, 20.25 um) comes with issue 3 |
| R15 | The kit's sf is fast N, slow P for lvt; worst corners by name go wrong | plan step 5 (issue 6): worst.tcl tests | open: not built |

## 2. Second review (issue 8)

| ID | Case (short) | Shortest run | Result | Status |
|---|---|---|---|---|
| S1 | The OTA's 1/f noise lies in the band and is never injected or budgeted | benches/ota_noise.sp: input-referred noise of dipsit_ota, 488 Hz to 1953 Hz (the noise bins 2 to 8) | 2.81 uV to 3.98 uV rms over the fifteen corner points on the schematic (88 nV/rtHz at 1 kHz, tt, 27 C; design/ota.report.md, section 7); after extraction 2.75 uV to 4.08 uV at the five corners (stretch row case_s1_flicker, run A). Times the case's ratio 19, about 78 uV rms at the modulator's input at worst, -79 dBFS for a 1 V full scale | the case holds. Still open and listed: the closure budget and row 4's noise source must carry the OTA's in-band flicker noise, and the modulator needs chopping or correlated double sampling if the budget asks for it (plan steps 5 and 9). Stretch row case_s1_flicker in signoff/dipsit.toml prints the figure at every run |
| S2 | An OTA of 55 dB moves the NTF zeros out of the band | (a) ota_ac gives the OTA's gain; (b) probe docs/probes/s2_leak.tcl: a behavioural n = 2 loop (own m, c = 0.5) with the integrator leak eps = sum(C)/(Ci A), sum(C)/Ci = 1, section-2 SNDR at -6 dBFS, 5 seeds | (a) dipsit_ota gives 60.03 dB at its worst schematic point (fs, 125 C) and 59.74 dB there after extraction (run A, row ota_gain_points). (b) `tclsh docs/probes/s2_leak.tcl`, 2026-12-23: median SNDR 94.1 dB with an ideal integrator, 92.6 dB at A = 74 dB, 68.3 dB at A = 60.03 dB, 67.3 dB at A = 55 dB | the case holds: with this OTA row 4 would read about 68 dB. Still open and listed: dsm.tcl and the closure table must carry finite OTA gain and derive the OTA's gain target from row 4 (issues 5, 6); the divider cannot give 74 dB in a reasonable area, so the CM sense is to be chosen there (a switched-capacitor CMFB is one way). Stretch row case_s2_gain prints the OTA's gain against 74 dB at every run |

## 3. Misses of the project's own tests and probes

1. Every test of tests/*.test passed in the run of `make test` of 2026-12-23; no case is
   listed as a miss yet.
2. The probe docs/probes/s2_leak.tcl has no tests of its own: its SNDR arithmetic is not
   compared with a hand calculation, and its ideal-loop median (94.1 dB) lies under the
   plan's floor of 100 dB for the own m. Its figures show the trend of case S2 only;
   spectrum.tcl and dsm.tcl (issue 5) replace it with tested code.
3. Planted fault pair_w_quartered_gain survives (design review R12): the faulted design
   reads 56.215 dB at worst on row 1 (signoff run A of design/ota.report.md, section 8).
   It stays in signoff/pending with that figure. The design is not weakened to catch it.
4. signoff 1.6c judges rows 1 and 3, which have samples = 30, at tt only (90 values);
   it does not run the other fourteen corner points for them. The project's rows
   ota_gain_points and ota_cm_points in signoff/dipsit.toml measure the fifteen points
   after extraction, without mismatch; pending row tool:spec_samples_at_tt. Mismatch at
   the fourteen other points was run once (run B of design/ota.report.md, section 9),
   not in CI. Under those samples the faulted design of item 3 was not run.
