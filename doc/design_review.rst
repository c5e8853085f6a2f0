Design review
=============

This is the project's table of design-review findings. Each row gives the failing
case, how serious it is, the fix or the reason for none, the test or run that answers
it, and where it stands today. The findings come from the design reviews of the
readout's plan (R1 to R15 and three minor notes N1 to N3 from the first, S1 and S2 from
the second, C1 to C5 from the review of the integrator change, F1 to F5 from the review
of the closure's feasibility, V1 to V5 and the minor note V6 from the review of the closure at row 5, and M1
and M2 from the same review's probe of the settling model, and K1 and K2 from the
review of the modulator block) and from what the work
itself turned up (T1 to T4 and T7 from the device tables, T5 and T6 from the modulator
equations, T8 to T10 from the behavioural loop, T11 from the settling model, T12 from
the command line, T13 and T14 from the closure). The design they lead to is the one that the design description gives.
This table tracks what the project has done about each finding.

Severity follows the reviews' own words. A finding is *blocking* when it alone keeps a
specification row from being met, *serious* when it makes a row or a tool figure wrong
unless the design changes, and *minor* when the review noted it without counting it among
the serious ones.

Runs
----

Each figure below names one of these runs.

Run A
   ``signoff run signoff/dipsit.toml -v`` on commit 7438e69. DRC, LVS and extraction of
   dipsit_ota, the tt samples of rows 1 and 3 and the faults check.

Run B
   ``signoff sim signoff/dipsit.toml ota_ac ota_cm --corner C --at temp=-40,27,125
   --out build/points/C -j 1`` for each corner C on commit 7438e69: 30 mismatch samples
   at every one of the fifteen corner points, extracted netlists. Run once, not in CI.

Run C
   ``signoff run signoff/dipsit.toml -v`` on commit 6d6b542 (the locked limits file
   with the corner rows ota_gain_corners and ota_cm_corners), with the project's own
   corner rows removed from signoff/dipsit.toml. The cell and its layout are those of
   run A. Its values for rows 1 and 3 equal run A's at the two decimals that
   design/ota.report.md, section 9, records.

Run D
   ``make tables`` on commit e9250ea: the five table files with their held-out errors
   (doc/tables.md).

Run E
   ``make test`` on commit e9250ea: 59 tests, of which tests/tables.test holds the
   tables against lone-transistor, switch and resistor runs in ngspice.

Run F
   ``make test`` on commit 7ce4ff9, with the fix of T4: 62 tests.

Run G
   ``./dipsit ntf --order 2``, ``./dipsit ntf --order 2 --step 0.002`` and
   ``./dipsit ntf --order 3`` on commit 82eb8d9: the derivation, the poles of the paper's m, the own m and the B3 ratio sweep
   (doc/study.md).

Run H
   ``make test-tool`` on commit 82eb8d9: 104 tests, 33 of them in tests/ntf.test and 9
   in tests/poly.test.

Run I
   ``make test`` on commit 0460b69: 114 tests, with the inputs read from tests/cases and
   the simulator-mode tests tables-5.0 to tables-5.4.

Run J
   ``./dipsit dsm`` and ``make plots`` (``./dipsit dsm --mismatch``, ``--levels`` and
   ``--choices``, each with ``--plot doc/figures``) on commit c77f865: the behavioural
   loop's floor and sweeps over seeds 1 to 20 (Study of the reference paper's loop,
   section The behavioural loop).

Run K
   ``make test`` on commit c77f865: 150 tests, 23 of them in tests/dsm.test and 13 in
   tests/spectrum.test.

Run L
   ``./dipsit settle --transient`` on commit 098e9fa: the settling model of dipsit_ota in
   the capacitor network of design/dsm.sizes.tcl at the fifteen corner points of row 2,
   beside the ngspice step of the same network (design description, section Settling of
   the integrating phase).

Run M
   ``make test`` on commit 098e9fa: 197 tests, 26 of them in tests/settling.test and 21
   in tests/worst.test.

Run N
   ``make test`` on commit 7346101, inside .ci/run on a clean clone: 203 tests, 6 of
   them in tests/command.test.

Run O
   The behavioural loops and the shared realisation's equations on commit 635c75d, the
   commands listed under run O in the Study of the reference paper's loop (section Runs):
   the floor, a leak of 1e-3, capacitor mismatch and 59.7 dB of OTA gain for both
   realisations, and g, the input node's short and the leaks of the shared one.

Run P
   ``./dipsit settle --transient`` and ``./dipsit settle --sizes
   design/dsm.resampled.sizes.tcl --transient`` on commit 635c75d: the settling model of
   dipsit_ota in each phase of the shared first cut and in the paper's first cut at the
   fifteen corner points, beside the ngspice step of each network (design description,
   section Settling of the integrating phases).

Run Q
   ``make test`` on commit 2d2c0b2, inside .ci/run on a clean clone with an empty HOME:
   231 tests, 33 of them in tests/dsm.test, 42 in tests/ntf.test, 32 in
   tests/settling.test and 3 in tests/transient.test.

Run R
   ``make closure`` on commit fefce2d: ``./dipsit closure`` writing design/dsm.report.md
   and design/dsm.sizes.tcl, 22 design points of both realisations at the fifteen corner
   points from the committed tables, in 48 s on this machine's two cores.

Run S
   ``make test`` and ``make check-closure`` on commit fefce2d, inside .ci/run on a clean
   clone with an empty HOME: 251 tests, 11 of them in tests/noise.test and 9 in
   tests/closure.test, and the committed report and sizes file equal to a fresh
   closure. Signoff prints the closure's stretch rows against today's OTA: 59.74 dB of
   gain against at least 50 dB, 4.08 uV of in-band noise against at most 1.63 uV and
   38.6 nV/rtHz against at most 13.2 nV/rtHz, the worst at fs.

Run T
   ``make test`` and ``make check-closure`` after the closure's mend, inside .ci/run on
   a clean clone with an empty HOME: 252 tests, 12 of them in tests/noise.test. The
   mend referred phase B's settling error from v by 1/(g b1), where it had been g
   times too small, and ``make closure`` printed run R's figures unchanged.

Run U
   ``make probe`` on the settling model's mend: ``./dipsit settle --probe
   tests/cases/settle_probe.tcl --figures tests/cases/settle_probe_ngspice.tcl``. The
   chosen point's network at a 6 um unit with today's dipsit_ota at tt and 27 C, the
   model and the ngspice step at biases of 1.0, 1.2, 1.4 and 1.7 uA, and each phase's
   least bias for 0.1 % by a search of the bias in both, in 72 s. It wrote the committed
   ngspice figures that tests settling-7.0 to settling-7.2 read.

Run V
   ``make closure`` with the settling model's mend and the template's own second pole:
   run R's 22 design points again, in 43 s. design/dsm.report.md and
   design/dsm.sizes.tcl are regenerated.

Run W
   ``./dipsit settle --transient`` and ``./dipsit settle --sizes
   design/dsm.resampled.sizes.tcl --transient`` with the mended model and bench: run P
   again.

Run X
   ``make test`` and ``make check-closure`` with the settling model's mend, inside
   .ci/run on a clean clone with an empty HOME: 263 tests, 41 of them in
   tests/settling.test, 10 in tests/closure.test and 35 in tests/tables.test, and the
   committed report and sizes file equal to a fresh closure.

Run Y
   .ci/run on a clean clone of commit 6bfab6a with an empty HOME: 263 tests passed,
   the committed report and sizes file equal to a fresh closure, DRC, LVS and
   extraction of dipsit_ota passed, SIGNOFF OPEN with every failure on
   signoff/pending, in 637 s.

Run Z
   ``./dipsit ntf --realisation shared --sets 1`` and ``./dipsit dsm --realisation shared
   --b 0.125 --g 0.25 --c2 0.5 --gain 59.7`` with ``--sets 1`` and with ``--b1 0.125``,
   one tclsh each, on the working tree after commit 6bfab6a: the one-set variant of the
   shared loop derived and run beside the two-set loop over seeds 1 to 20 (Study of the
   reference paper's loop, section The one-set variant).

Run AA
   ``make closure`` with drawn capacitors and the one-set variant's own loop: run V's
   22 design points again, each corner point with the network and the loop of its
   capacitor setting, in about a minute on this machine's eight cores.
   design/dsm.report.md and design/dsm.sizes.tcl are regenerated.

Run AC
   ``./dipsit settle --transient`` on design/dsm.sizes.tcl, then the first cut and now
   tests/cases/dsm_sizes_first_cut.tcl, with its capacitors as drawn, each corner point with the network and the loop of its capacitor setting,
   beside the ngspice step of each network, in 51 s. Phase A reads 1.00 to 1.16 times
   ngspice and phase B 0.86 to 1.12 times; the worst point is ss and 27 C in phase A,
   124.95 % against 117.14 %.

Run AD
   ``make closure`` with the overhead lines, the OTA's roles as search axes, row 5 at
   the tails raised by the settling model's tolerance, and the search of both
   families, each stopping at its count of 60 points, in 4.0 minutes on this
   machine's eight cores; then ``taskset -c 0,1 make closure``, the same closure on
   two cores, in 6.4 minutes. design/dsm.report.md and design/dsm.sizes.tcl are
   regenerated.

Run AH
   ``make closure`` with every switch of the network sized at its worst corner point in
   the set of least current, its on-resistance, junctions and gate in its phase's
   network, and the search of both families seeded with run AD's least points, each
   stopping at its count of 60 points; the chosen point weighed with each set of
   styles. 3.5 minutes on this machine's eight cores; then ``taskset -c 0,1`` of the
   same closure on two cores, in 6.7 minutes, with a report and sizes file equal
   to the committed ones. design/dsm.report.md and design/dsm.sizes.tcl are
   regenerated, after ``make tables`` wrote the switch table with the bootstrapped nfet
   and the on switches' capacitance.

Run AI
   ``make probe``: the probe of run U, and each phase again with its four switches in
   transistors at sf and -40 C and at ss, -40 C and 1.14 V, in 2.3 minutes.
   design/probe.figures.tcl is regenerated.

Run AJ
   ``tclsh doc/probes/record_cost.tcl design/dsm.sizes.tcl 64``: the one-set loop of run
   AH's V54 with the first-cut dipsit_ota and its switches as drawn, 64 clocks at tt and
   27 C on one thread, alone on the machine.

Run AK
   ``tclsh doc/probes/record_cost.tcl doc/probes/record_rail.sizes.tcl 64``: the same
   loop with provisional rail switches of 2 um on five lines and a stacked pump of
   24 um squares.

Run AL
   ``tclsh doc/probes/switch_tails.tcl``: each phase's least tail at run AH's V54 and run
   AD's V59, with the switches as the closure sizes them and without.

Run AM
   ``tclsh doc/probes/rail_shifter.tcl doc/probes/record_rail.sizes.tcl``: the rail's
   level shifter alone on lines of 16 and 60 um of gate at tt and 27 C, at ss, -40 C and
   1.14 V, and at ff, 125 C and 1.26 V, with a 10 ps step.

Probe CM
   ``tclsh doc/probes/cm_envelope.tcl``: the chosen point's CM loop of run AD, from its
   printed loads, divider and tap, with the step error as the closure takes it, the
   envelope of the modes, beside the response's worst from the phase's end to four
   times it, sampled 300 times. It has no tests of its own.

Probe S2
   ``tclsh doc/probes/s2_leak.tcl``: a behavioural n = 2 loop at c = 0.5 (the reviews'
   example; the own m of doc/study.md has c = 0.375) with a leaky integrator, and the
   SNDR at -6 dBFS as the design description's section How SNDR is measured defines it,
   median of 5 seeds. It has no
   tests of its own (see the misses below).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - The own-m rule of radius 0.9 and NTF peak 1.5 gives STF(1) of 4.08 or more, so
       -6 dBFS overloads the loop (SQNR -11.8 dB at m = (-0.765, 0.52)).
     - serious
     - n = 2 keeps sum(m) = -1 and places the poles by c = 2 + m1 in (0, 1); n = 3
       gets its own input ratio.
     - Test that sum(m) other than -1 without an input ratio is refused; SQNR of the
       chosen m at -6 dBFS, median of 20 seeds.
     - Answered in the equations: ntf-3.1 refuses sum(m) = -0.8 without an input
       ratio, and the own m (-1.625, 0.625) has STF(1) = 1 with its poles at radius
       0.612372 (run G). Its SQNR at -6 dBFS in the behavioural loop is a median of
       97.8 dB over 20 seeds, 5th percentile 89.6 dB (run J), over the 95 dB of this
       finding's test and under the tool's floor of 100 dB (T8, miss 12).
   * - R2
     - a0 on the B3 ratio moves an NTF zero to z = a3. At a0 = 0.5 on every branch the
       loop shapes to first order only (SQNR 65.1 dB).
     - serious
     - Separate symbols b and a3, a3 built as 1 with B3 common-centroid against Ci;
       ntf.tcl says the paper's form holds at a3 = 1 only.
     - Test of the derived numerator (1 - z^-1)(1 - a3 z^-1); a3 sweep 0.98 to 1.02.
     - Answered in the equations: ntf-1.1 holds the numerator, ``dipsit ntf`` prints
       that the paper's form holds only at a3 = 1, and the sweep puts the second zero
       at z = a3 with 3 dB more in-band noise at a3 = 1 - 0.00953 and 1 + 0.00944
       (run G). In the behavioural loop a3 = 0.98 and 1.02 cost 5.1 and 8.6 dB of
       median SQNR and a3 = 0.9 costs 18.2 dB (run J, dsm-4.2). a0 is set per
       capacitor by eq. (9), held by dsm-2.0 and dsm-2.1.
   * - R3
     - One vcm cannot bias the NMOS input pair and a PMOS CMFB pair at ss, -40 C,
       1.14 V (pair needs 0.59 V or more, P5/P6 0.41 V or less).
     - serious
     - Separate input CM (vcmi) and output CM target (vcm); dipsit_ota compares its
       divider tap with vcm in an NMOS pair.
     - Rows 1 and 3 at ss, -40 C in benches/ota_ac.sp and benches/ota_cm.sp; headroom
       check of ota.tcl at all fifteen points.
     - Answered in the circuit: 64.83 dB and +3.65 mV at ss, -40 C after extraction
       (run C, rows ota_gain_corners and ota_cm_corners). Open: the headroom check in
       ota.tcl (the OTA sizing from the tables).
   * - R4
     - Row 2 judged at the largest feedback factor passes at about 23 uA while the
       modulator needs about 52 uA.
     - serious
     - The settling bench loads the summing node with every capacitor that sits on it
       while integrating, from the sizes file, plus parasitics.
     - Row 2 bench prints its feedback factor; a test holds its capacitors equal to the
       sizes file's.
     - Answered in the model: ``dipsit settle`` puts every capacitor of the paper's
       first-cut network that sits on the summing node in a clock (19.25 units beside
       Ci = 8) and the pair's gate on it, and prints a feedback factor of 0.289 to 0.290
       at all fifteen points (run L). In the shared realisation each phase has its own
       network, 0.783 to 0.788 in phase A and 0.738 to 0.746 in phase B (run P).
       settling-4.1 and settling-6.0 hold the networks read from the sizes files
       against their units. Open: row 2's bench and the switches' parasitics, as no
       switch is sized yet (the OTA sizing from the tables).
   * - R5
     - B3's kT/C referred through a branch with a zero at DC drops out of the budget,
       though it costs 11.6 pF per Ci for 80 dB at FS 0.6 V.
     - serious
     - noise.tcl refers each capacitor's kT/C along its own charge path. The fix first
       planned, one sample of v serving both B3 taps so that its noise is shaped,
       cannot be built (F3). The shared realisation has no B3 capacitors, and the
       paper's realisation counts B3's noise unshaped.
     - Test of each capacitor's share against a hand calculation; closure table.
     - Answered. noise-1.0 and noise-1.1 hold each kind of capacitor against the hand
       figure, the paper's B3 counted unshaped at 8 times the input set's kT/C for each
       set. The closure prints every point's kT/C (run R).
   * - R6
     - Rows 2, 4, 5 and 6 may not close together: Ci of 5 pF asks a 70 uA tail against
       row 5's 60 uA.
     - serious
     - A closure table at every corner point before the OTA is resized and before the
       modulator is drawn; if nothing closes, the out-of-reach route.
     - ``dipsit closure`` in design/dsm.report.md.
     - Answered, and the rows do not close (runs R, V and AA). No design point meets
       rows 2, 4, 5 and 6 together. The chosen point S12 meets rows 2, 4 (85.1 dB by
       budget at fs, 125 C) and 6, and needs 102.3 uA against row 5's 60 uA (run AA;
       103.6 uA in run V, 103.2 uA in run R). Rows 4 and 5 stay listed.
   * - R7
     - Alternating capacitor sets with 0.1 % mismatch fold fs/2 noise into the band
       (SNR 74.4 dB from this alone).
     - serious
     - Bit delays in the block's own flip-flops, one capacitor per B2 tap; B3's sets
       interleaved; dsm.tcl gives each set its own error.
     - Behavioural fold at 0.1 % against the hand figure, within 3 dB.
     - Answered in the loop. dsm.tcl gives each capacitor its own error, one
       capacitor to each B2 tap and one sample of v to both taps of a B3 set. The
       paper's scheme with its two m2 sets 0.1 % apart reads 85.65 dB against 84.72 dB
       by hand (dsm-3.0); this finding's 74.4 dB is not reproduced (T9, miss 13). In the
       own scheme 1 % between the B3 sets reads 97.5 dB (dsm-3.2), and a sigma of 0.1 %
       on every capacitor 97.4 dB (run J).
   * - R8
     - The SNDR budget summed to 83.0 dB, and one record scatters by 2.7 dB; one of five
       corners reads under 80 dB in 24 % of cases.
     - serious
     - Budget written as a sum, a design mean of 88 dB or more, the floor judged by the
       median of 20 seeds.
     - spectrum.tcl on shaped noise of known power; ``dipsit dsm --seeds 20``.
     - Answered for the estimator. spectrum-2.0 and spectrum-2.1 hold the median of 20
       records against hand figures (2.1 is miss 11), and spectrum-2.2 holds the mean
       noise of 50 records within -0.18 dB (white) and -0.30 dB (shaped). At the own m
       one record scatters by 4.1 dB (run J), more than the 2.7 dB of white noise, as
       the noise sits in bins 7 and 8. The closure sums the budget's lines at every
       point and counts row 4 as met at 85 dB by budget at its worst corner point, about
       two of one record's scatters over the limit; no point reaches the 88 dB aim within row
       5 (run R).
   * - R9
     - trnoise cannot be seeded in ngspice 45, so a gate record would change at every
       CI run.
     - serious
     - The gate bench injects kT/C with seeded trrandom; the trnoise bench is a score.
     - ``make sndr-trnoise`` spread against the gate figure, means within 1 dB.
     - Open: not built; it comes with the modulator's benches.
   * - R10
     - lvt transmission gates near vcm at the cold corners: 172 kohm at sf, -40 C, so
       0.86 us into 5 pF against a 0.5 us phase.
     - serious
     - A switch table per corner and temperature; switch type per node; the worst
       on-resistance into settling and the behavioural loop.
     - Switch-table point against a direct ngspice run; row 4 at sf, -40 C.
     - Answered in the tables: at 0.6 V and -40 C the nfet gives 2.82e7 ohm um at ss
       and the pfet 3.75e6 ohm um at sf (run D); test tables-4.2 holds the table to a
       direct run at every corner (run E). Open: the switch per node and row 4 (the
       modulator block).
   * - R11
     - The CMFB divider sets the gain; xhigh_po spans 1326 to 2696 ohm/sq, so a
       divider sized at 2000 ohm/sq gives 51.5 dB at ff, 125 C.
     - serious
     - The divider is sized at its worst sheet resistance (ff, 125 C, 1351.5 ohm/sq,
       R_half 14.95 Mohm) and shunted by 0.51 pF MIMs counted in the load.
     - Row 1 at ff, 125 C (ota_gain_corners); the prediction with the divider (row 7).
     - Answered in the circuit: 60.81 dB at ff, 125 C after extraction (run C). The
       tables give xhigh_po at each corner and temperature, 1700 to 2300 ohm/sq
       (run D, tests tables-4.3 and tables-4.4), but ngspice holds it constant in
       temperature (T1). Open: the prediction (the OTA sizing from the tables).
   * - R12
     - With the pair in weak inversion and the divider setting the gain, quartering the
       pair's W moves the gain by about 1 dB and settling by about 4 %.
     - serious
     - None in the design: it is not weakened so that a fault is caught. The faults run
       as locked, and a fault the design survives stays listed.
     - Faults pair_w_quartered_gain, pair_w_quartered_gain_corners and
       pair_w_quartered_settling.
     - Holds for row 1. pair_w_quartered_gain: 56.215 dB at worst (tt, 125 C, sample 7,
       run C). pair_w_quartered_gain_corners: 55.466 dB at worst (fs, 125 C, run C). Both
       survive and are pending. The settling fault waits for row 2's bench.
   * - R13
     - CI time: ten SNDR records at 12 min each and 365 short runs give about 88 min on
       2 cores.
     - serious
     - One SNDR record of 6 min or less on one core, its accepted time points as the
       count budget; CI within 45 min on 8 cores.
     - .ci/run prints its time; the record time is measured with the SNDR bench.
     - Answered in part: .ci/run took 221 s on a clean clone with an empty HOME (commit
       21c94de, 8 cores).
       Open: the record time, measured with the modulator's SNDR bench.
   * - R14
     - A float refusal in metres refuses the kit's own minimum (0.42e-6 < 4.2e-7 is
       true in double precision), and nothing refuses L above 20.2 um.
     - serious
     - Sizes compared as integers on the kit's 5 nm grid; refuse above the largest bin
       too.
     - tests/kit.test: kit-1.1 to kit-1.6 accept 0.35 um and refuse 0.345 um for
       pfet_01v8_lvt, accept 0.15 um and refuse 0.145 um for nfet_01v8_lvt, accept W
       0.42 um and refuse 0.415 um, accept L 20.2 um and refuse 20.25 um; tests of the
       tables, the sizes check and the netlist check.
     - Answered: tcl/dipsit/kit.tcl reads the bins of the kit's model file and compares
       integers (run E). The gaps it leaves are misses 6 to 9.
   * - R15
     - The kit's sf is fast N and slow P for the lvt devices, so a worst case picked by
       the corner's name is the wrong one.
     - serious
     - worst.tcl picks worst and best by the measured figure and its sense.
     - Tests with unequal values in both orders for both senses; fault corner_swap.
     - Answered: dipsit::worst::pick takes the sense of the row's limit. worst-1.1 to
       worst-1.5 hold unequal and equal values in both orders under a min, a max and a
       window, and worst-2.1 finds the weakest pfet_01v8_lvt at sf (2.01 uA/um at
       VGS 0.6 V) rather than at ss (3.02 uA/um) in the tables (run M). With the fault
       corner_swap seven of the tests fail.
   * - N1
     - The settling model was to be checked at every corner in one place and at tt in
       another.
     - minor
     - The settling model is checked at every corner.
     - Settling model against an ngspice step at every corner.
     - Answered: settling-5.1 holds the model against the ngspice step at each of the
       five corners in three cases (run M), and run L compares the two at all fifteen
       points. Its miss 14 is closed with the bench's mend (M2), and run W compares
       the two at all fifteen points again.
   * - N2
     - The SNDR record with k = 5 has no harmonic in the band, so row 4 sees noise
       only.
     - minor
     - A longer score run with k = 3 looks for distortion.
     - Score run at k = 3.
     - Open: the modulator is not built.
   * - N3
     - lvt switch leakage at 125 C over a held phase.
     - minor
     - Checked in the hold bench.
     - Hold bench of the modulator's switches.
     - Open: not built.
   * - S1
     - The OTA's 1/f noise lies in the band and is never budgeted. dipsit_ota gives
       2.75 to 4.08 uV rms over 488 to 1953 Hz after extraction (run C, stretch row
       case_s1_flicker), about -79 dBFS at the modulator's input after the ratio 19.
     - blocking
     - The closure budget carries the OTA's in-band flicker noise; the integrator is
       correlated-double-sampled or the OTA chopped if the budget asks.
     - Stretch row case_s1_flicker at every sign-off run; closure table; SNDR bench
       with the OTA's own noise.
     - The case holds. Open and listed under row 4 and brief:ota_from_tables.
   * - S2
     - An OTA of 55 dB moves the NTF zeros out of the band. dipsit_ota gives 59.74 dB
       at worst (fs, 125 C, run C); probe S2 reads a median SNDR of 68.3 dB at
       60.03 dB of gain and 92.6 dB at 74 dB.
     - blocking
     - dsm.tcl and the closure carry finite OTA gain and derive the gain target from
       row 4; the integrator is to be correlated-double-sampled (design description,
       section The integrator).
     - Stretch row case_s2_gain at every sign-off run; closure table.
     - The case holds. Open and listed under row 4 and brief:ota_from_tables.
   * - C1
     - The OTA's white noise takes the same gain sum(C_s)/Cu of about 19 as its
       flicker: -78 dBFS in band at ss, -75 dBFS under CDS, so row 4 would read 69 to
       74 dB.
     - blocking
     - All OTA noise referred by sum(C_s)/Cu, white noise sampled at the phase bandwidth
       and doubled under CDS; the closure tries a smaller noise gain, larger capacitors,
       lower excess noise and chopping, then the out-of-reach route.
     - Closure table with the OTA's white noise per point; noise.tcl against a hand
       calculation; the transistor-level SNDR bench.
     - Answered in the closure (run R). noise-2.0 holds phase A's white noise against
       2 kT gamma nf beta/C_L times (sum(C_s)/Cin)^2 (T13). At the chosen point it reads
       -96.7 dBFS at ss and 125 C with a noise gain of 2.56, the pair's gate included.
       Open: the transistor-level SNDR bench.
   * - C2
     - The CDS residue was taken with sum(C_s) = Ci, but the network has 19 Cu, 2.4 Ci:
       59.7 dB puts a zero at 391 Hz. Two loops from the same equations disagree by
       12 dB on the ideal floor.
     - serious
     - d from the full summing-node capacitance, CDS capacitor and parasitics; the loops
       reconciled on one seeded record before the closure uses them.
     - Test that two loops (or a loop and a transient) agree within 3 dB on one seeded
       record; zero positions against the hand formula.
     - Not needed. The shared realisation is chosen (run R). Its zeros stay on the real
       axis with a finite gain (F1), so no CDS is built. The loop and an ngspice
       transient of the shared integrators give the same record (transient-1.0, run Q).
   * - C3
     - The fallback with native followers leaves the cascodes at 65 to 68 dB
       (A = 1803 at ff, 125 C), about 74 dB of SNDR from quantisation alone.
     - serious
     - The fallback adds gain boosting to about 87 dB at the worst point, its current
       and area in the closure.
     - Closure table prints the fallback's gain, current and area at fifteen points.
     - Not needed. The shared realisation is chosen and needs no gain boosting. Its
       gain target is 50 dB, the least gain tried at which row 4 still holds by budget
       (run R).
   * - C4
     - Chopping only the pair leaves about half the flicker noise: the sinks give 34 to
       43 % of it, so 2.1 to 3.0 uV remain.
     - serious
     - Chop the whole OTA, or give the sinks and sources the area for 20 dB less
       flicker; the closure carries each device's share.
     - noise.tcl per-device flicker against .noise at one point.
     - Answered in the closure, which carries each device of its OTA (run R). noise-3.0
       holds each device of dipsit_ota at tt and 27 C against ngspice. The nfets lie 13 to
       18 % over and the folding sources 2.3 times over (miss 16). The flicker target at
       the chosen point is 1.63 uV in the band, against 2.66 uV of the closure's OTA and
       2.75 to 4.08 uV of today's (datasheet, run C).
   * - C5
     - The budget lines summed to -92.1 dBFS, a mean of 86.1 dB, under the 88 dB aim.
     - serious
     - Thermal -97 dBFS and the other three -103 dBFS each, summing to -94.6 dBFS.
     - Test of the closure's budget sum against the hand figure.
     - Answered. noise-4.0 holds the sum of the four lines at -94.6 dBFS. The closure
       sums each point's own lines. At the chosen point's worst corner point, fs and
       125 C, they read -92.2 dBFS thermal, -99.4 dBFS flicker and -102.6 dBFS
       quantisation, with settling far under, 85.2 dB by budget (run R). Only the
       settling line meets its share.
   * - F1
     - The paper's realisation cannot meet rows 2, 4 and 5 together. B3 puts two Ci on
       the summing node, so the feedback factor is at most 1/3, and the OTA's noise
       reaches the input about 19.5 times larger. Row 2 alone needs about 65 uA, and
       the OTA's noise caps SNDR near 73 dB at 60 uA.
     - blocking
     - The shared realisation, in which one OTA integrates e on C1 in phase A and v on C2
       in phase B, with the paper's D, NTF and STF. The paper's realisation is recorded as
       the first two attempts at row 4.
     - ntf-7.2 and ntf-7.3 (the same NTF and STF at g = 1 and 0.5, any split), dsm-7.0
       (the same bits on one seeded record), dsm-7.4 and dsm-7.5 (leak and finite
       gain), transient-1.0 (an ngspice transient of the two integrators, the same
       bits), and runs O and P side by side.
     - Answered in the equations and the loop. Run O: feedback factor 0.290 against
       0.788 and 0.746, noise gain 19.6 against 2.2, median SQNR at 59.7 dB 69.6 dB
       against 95.8 dB. Attempts one and two of the paper's realisation read 69.6 dB and
       75.0 dB (Study of the reference paper's loop, section Two realisations). Open:
       rows 2, 4 and 5 themselves. With kT/C and the OTA's noise the closure reads the
       paper's realisation at 65.0 dB by budget at its best point P0, its second attempt
       at row 4 as the closure counts it, and the shared one at 85.2 dB (run R).
   * - F2
     - The first-cut network's kT/C alone misses the budget: about 13 kT/Cin at a
       0.59 pF unit and FS 0.6 V, 79.8 dB at ss and 125 C.
     - serious
     - FS raised to about 0.9 V, the input capacitor set by the closure.
     - noise.tcl against a hand calculation at one point for each capacitor.
     - Answered (run R). noise-1.0 holds each kind of capacitor against the hand figure
       and closure-1.2 the base point's kT/C line, -95.0 dBFS at ss and 125 C. The
       chosen point keeps FS 0.9 V and two units of input, and its kT/C alone reads
       -94.5 dBFS at fs and 125 C, over the thermal line of -97 dBFS. Three units
       (point S4) read -96.7 dBFS at 132.5 uA.
   * - F3
     - One sample of v cannot serve both B3 taps. Giving its charge to the summing node
       empties the capacitor, so B3's kT/C is unshaped, 72.8 dB from B3 alone.
     - serious
     - Written as unrealisable. The shared realisation has no B3 capacitors.
     - The design description's sections The realisation and Switches, capacitors and
       phases, and R5's row.
     - Answered in the design description. The behavioural loop's resampled scheme own
       still gives one sample to both taps, which is exact for the loop's equations but
       not a circuit, so its B3 mismatch figures (dsm-3.2) describe no buildable network.
   * - F4
     - Today's OTA spends 12 of 36 uA on bias, CMFB and replicas and has 0.66 pF of
       output capacitance, which a shared OTA carries from phase to phase.
     - serious
     - The resized OTA holds its overhead current and output capacitance small, and the
       divider CMFB stays.
     - OTA sizing prints overhead current and output capacitance against the closure's
       targets.
     - The closure gives the targets (runs R, V and AA). At the chosen point's tail of
       56.9 uA the output capacitance may be at most 0.31 pF, and row 5 leaves no
       overhead, -30.3 uA (run AA). Open: the OTA sizing from the tables.
   * - F5
     - Judging row 2 at the smallest feedback factor picks the wrong phase in a shared
       design, and a 2 pF load fixed on the OTA's output starts each phase from the
       other integrator's level.
     - serious
     - Each phase settles in its own network with 2 pF on the output of the integrator
       it serves, from where its output starts with the OTA's nodes shorted in the
       non-overlap. The worst phase by error is judged.
     - settling-6.0 to settling-6.5 (each phase's network, feedback factor, load and
       step against hand figures, the worst phase in both orders, refusals) and run P.
     - Answered in the model. Run P: phase A, feedback factor 0.788, is the worse at all
       fifteen points (134.0 % at ss and 125 C against phase B's 9.3 % at 0.746), so the
       phase with the larger feedback factor is judged. Open: row 2's bench of each
       phase and the fixed-load score are not built.
   * - T1
     - ngspice 45 gives xhigh_po one sheet resistance at -40, 27 and 125 C. The kit's
       card puts tc1 and tc2 on a body resistor whose value depends on its own voltage,
       and ngspice does not apply them there. On silicon the divider of dipsit_ota is
       about 20 % lower at 125 C than any sign-off run shows.
     - serious
     - None in the simulator. The tables record what ngspice simulates, for the
       predictions that rows 7 to 9 compare with ngspice. The divider was sized by hand
       with the card's coefficients (1351.5 ohm/sq at ff, 125 C), so its gain holds
       either way.
     - The xhigh_po entries of the tables (run D); tests tables-4.3 and tables-4.4.
     - Holds. The prediction of the OTA sizing from the tables must use the table, and
       the first-cut sizing report of dipsit_ota keeps the hand figure for silicon.
   * - T2
     - The BSIM4 op parameter cgg leaves out the overlap capacitances, so fT by
       gm/(2 pi cgg) read 20 to 22 % over an AC run for nfet_01v8_lvt at every corner.
     - serious
     - Cgg adds the model's cgso and cgdo.
     - tables-4.1: fT against the AC run of a lone transistor, within 2 %.
     - Answered: 0.74 % at worst (pfet, ff, run E).
   * - T3
     - The swept grid does not fit the table file: about 16 MB a corner at four digits
       against the 1 MB that the file may take.
     - minor
     - The sweep runs the full grid, the file keeps VGS by 80 mV and eleven VDS
       points, and the generator writes the worst interpolation error over the points
       it leaves out.
     - The held-out figures in each file (run D); tables-3.0 checks the figure on
       made-up families in both orders.
     - Answered: 1.64 % on ID/W, 1.58 % on gm/ID, 2.69 % on fT and 7.17 % on gds/ID at
       worst (run D). The gds/ID error enters the gain prediction of row 7.
   * - T4
     - A lookup between two grid values given as integers divided in integers: at
       60 C all weight fell on 27 C, and an L between 2 and 3 um failed with a domain
       error. The tests at grid points did not see it.
     - serious
     - The mixing weights are computed in floating point.
     - tables-3.4 (weights on integer axes); tables-4.5 (lookups at L 0.6 and 2.5 um,
       VSB 0.1 V and 60 C against a lone transistor).
     - Answered (run F), but for miss 10.
   * - T5
     - The third-order loop needs its B3 ratio within 1 - 0.000224 and 1 + 4.32e-05 to
       keep its in-band noise within 3 dB; at a3 = 0.99 it loses 40 dB.
     - serious
     - None in the equations. The project builds order 2, whose B3 ratio may be off by
       about 1 %; order 3 stays a study.
     - ntf-4.4 holds both tolerances to the hand integrals; the sweep of run G.
     - Holds (run G).
   * - T6
     - With unity signal gain the second-order NTF peaks at 2.7100 or more (least at
       c = 0.314), so the usual single-bit bound of 1.5 cannot be met.
     - minor
     - The own m takes the least peak, c = 0.375 (2.7446); the behavioural loop judges
       stability at -6 dBFS.
     - ntf-4.0 and ntf-4.1 hold the peak to a hand figure and a dense grid; ntf-5.0.
     - Answered in the loop: at -6 dBFS the own m reads a median SQNR of 97.8 dB,
       5th percentile 89.6 dB, over seeds 1 to 20, and the loop overloads only at
       full scale (run J; Study of the reference paper's loop, section Input level).
   * - T7
     - Outside ngspice's HSPICE compatibility mode the kit reads differently:
       nfet_01v8_lvt at ss, 27 C, L 0.5 um, VGS 0.64 V, VDS 0.6 V gives 3.926 uA/um and
       gds/ID 0.2060 1/V against the table's 3.664 uA/um and 0.1828 1/V (7 % and 13 %).
       The sweep and the tests' direct runs each wrote their own .spiceinit, and nothing
       checked that ngspice took the mode.
     - serious
     - One .spiceinit text for the sweep and the direct runs; each run fails unless its
       log shows the mode taken.
     - tables-5.0 (the sweep's run folder asks for the mode), tables-5.1 (each direct
       run's .spiceinit equals the sweep's; their logs pass the same check on every
       run), tables-5.2 to tables-5.4 (a log without the mode, with an
       error, or missing, fails).
     - Answered (run I). The figures come from one deck run in two folders whose
       .spiceinit differ only in the mode (doc/tables.md, section The sweep).
   * - T8
     - The ideal loop with the own m reads a median SQNR of 97.8 dB at -6 dBFS over
       20 seeds, under the floor of 100 dB. The 1-bit quantizer acts as a gain of
       0.619, which the equations take as 1, and the method reads noise that rises as
       f^4 2.62 dB high, as it scales four bins to seven.
     - serious
     - None in the behavioural loop. The hand figure of 99.5 dB accounts for the
       shortfall. c = 0.125 reaches 101.0 dB, and the closure chooses c with the swing
       and noise gain. The quantisation line of the budget is -103 dBFS, a SQNR of 97 dB.
     - dsm-4.0 (miss 12), dsm-4.1 (the floor against the hand figure, within 3 dB);
       ``./dipsit dsm --choices`` (run J).
     - Open (miss 12).
   * - T9
     - Design review R7's 74.4 dB for a set mismatch of 0.1 % is not reproduced. The
       loop with the paper's alternating m2 sets reads 85.65 dB and the hand formula
       84.72 dB.
     - minor
     - None. R7 names neither the branch, the m nor how the set difference is counted.
       The own scheme has no alternating set on the loop's unshaped noise.
     - dsm-3.0 (the hand figure), dsm-3.1 (R7's figure, miss 13).
     - Open (miss 13).
   * - T10
     - A median of 20 records scatters by about 0.8 dB for white noise and about 1 dB
       for shaped noise, so a bound of 0.5 dB on it is passed or missed by the seeds.
       White noise lands 0.49 dB off and shaped noise 0.52 dB.
     - minor
     - The bound stays. spectrum-2.2 adds the mean noise of 50 records, which scatters
       by 0.4 to 0.5 dB and is held within 1.5 dB, enough to catch a factor of 2.
     - spectrum-2.0, spectrum-2.1 (miss 11), spectrum-2.2.
     - Open (miss 11).
   * - T11
     - The folded cascode does not slew at its tail current. Fully steered, one side's
       folding node collapses and passes only that side's folding current, and the
       rest of the tail flows through the other side's pair. At tt, 27 C the probe
       reads 10.2 uA of slew current against a tail of 15.2 uA, so a model at the tail
       current slews half as fast again as the OTA (run L).
     - serious
     - The model takes the slew current from an ngspice probe with the input
       overdriven by 0.4 V. The hand figure is 2 I_P - I_tail, 8.8 uA at tt.
     - settling-5.3 holds the probe within 30 % of the hand figure at the five corners
       (12 % to 21 % apart, the hand figure taking the balanced currents);
       settling-5.1 and run L.
     - Answered (runs L, M).
   * - T12
     - ``./dipsit dsm --help`` stopped with "options come in pairs: --help", and no
       step printed its own lines of the usage. The usage and this table named the
       parts not built yet by the numbers of tracker entries, which a clone does not
       carry.
     - minor
     - ``--help`` and ``-h`` after any step print that step's lines and exit 0; an
       unknown step exits 1 and names the steps; a stray option fails with a message.
       The parts not built yet are named as the closure and the OTA sizing from the
       tables.
     - command-1.0 to command-1.5.
     - Answered (run N).
   * - T13
     - The usual estimate of the OTA's white noise at the summing node, kT/(beta C_L),
       is the variance at the OTA's output. The summing node, whose error the
       integrating capacitor keeps, holds beta^2 of it, 2 kT gamma nf beta/C_L for both
       halves.
     - minor
     - noise.tcl refers the summing node's variance by sum(C_s)/Cin, and phase A's
       output error, which C2's input capacitor samples, through phase B.
     - noise-2.0.
     - Answered (run R).
   * - T14
     - The closure takes each phase's current from the settling model, which read
       phase A of the shared network up to 53 % high against the ngspice step (miss
       15). Phase A needs the most current at every point, so the closure's currents
       might have been too high.
     - serious
     - The bench's operating point is mended (M2), and the model reads the OTA's own
       second pole (M1).
     - settling-5.1 with no misses; settling-7.0 and settling-7.1; runs U, V and W.
     - Answered. With the mended bench phase A reads 0.5 % to 16 % over ngspice at the
       fifteen points of run W (125.3 % against 107.9 % at ss and 125 C), still far
       over row 2's limit, and near the limit the model agrees within 5 % (run U). The
       closure's currents rise by 0.5 % to 20 % from run R to run V. Open: row 2's bench
       of each phase with the OTA sized from the tables.
   * - M1
     - The model's second pole, taken from the folding node's admittance, is not the
       OTA's non-dominant pole. The admittance holds the output's load reflected
       through the cascode, so the pole fell from 17 to 6 MHz as the bias rose from
       1.0 to 1.7 uA, and the model's error rose with the current while ngspice's fell.
       Near row 2's limit it was up to 500 times optimistic.
     - blocking
     - The model reads the OTA's transconductance into a shorted output, the open-loop
       transfer times the output admittance, over a sweep. At each phase's crossover it
       takes the second pole whose lag equals that transconductance's phase, and the
       input's and output's capacitance there. The closure's template takes the pole of
       its devices: the folding node's capacitance and the cascode's transcapacitance
       over the cascode's gm + gmbs, and the pair's transcapacitance over its gm, from
       one operating point at each corner point. Both searches for a least current
       refuse a case whose error rises with the current, the closure's to a tenth of
       the limit or more.
     - settling-7.0 (the model within a factor of 1.5 of ngspice at each probe bias and
       phase), settling-7.1 (each phase's least bias within 10 %), settling-7.3 (the
       pole against the hand figure from the phase margin, and the devices' delays),
       settling-7.4 to settling-7.6 (the search in both orders, a rising error refused,
       a range that does not bracket the limit), closure-1.1 (the template's pole by
       hand), closure-3.2 (a rising error refused in both orders); runs U and V.
     - Answered. Run U: the model reads 0.98 to 1.05 times ngspice's error at the four
       biases and both phases, and both find 1.317 uA for phase A and 1.184 uA for phase
       B. The pole at 1.0 uA is 56.6 MHz by the transconductance's phase at the unity
       frequency, 57.2 MHz by hand from the phase margin and 58.3 MHz by the devices'
       delays (settling-7.3). In run V point S12 at the folding current of 0.75 rings at
       ff and 125 C with a 38 MHz pole, and its error there wobbles under 0.0004 % as the
       current moves, under the closure's floor for a refusal.
   * - M2
     - Even without the second pole the model's time constant in phase B was about 10 %
       short of ngspice's, 26.5 ns against 29.2 ns at 1.4 uA, which made phase B's
       error at 200 ns about 2 times low and its least bias 19 % low.
     - serious
     - The cause was the bench. Its MIM unit, there only to read the unit's value, had
       a floating plate, so ngspice found no operating point by stepping and took a
       transient one. That left each step case's summing nodes at 0.46 to 0.58 V
       instead of 0.75 V and the pair's tail in triode. The plate is now held by a
       source, and the tool fails any run whose log shows a transient operating point.
       tests/noise.test's bench had the same floating plate and is mended the same way.
       Also tried, and each too small to explain it at 1.4 uA: the pair's input
       capacitance read from the input admittance instead of cgg, 10 % more and 2 % on
       the time constant; the output capacitance at the crossover instead of at 1 MHz,
       no change; and the transconductance's magnitude at the crossover, 0.1 % less.
     - tables-5.5 (a log with a transient operating point fails), settling-5.1 and
       settling-7.0; run U.
     - Answered. With the bench mended ngspice's residual in phase B decays with 24.2 ns
       at 1.4 uA, and the model's error lies within 2.1 % of ngspice's in phase B at every
       probe bias (run U).
   * - V1
     - A search that keeps only cheaper changes cannot leave a base that misses row 4,
       so the one-set family wins before any two-set point is tried.
     - serious
     - Each family starts from its least-current point that meets rows 2, 4 and 6 among
       the base and its single changes, or first walks along the change that gains the
       most SNDR per uA, then the one that saves the most area per dB, and descends one
       axis at a time within 60 points. The two-set family is chosen first.
     - closure-4.0 (a base that misses row 4 starts at its only feasible neighbour, which
       costs more), closure-4.1 (a count of 5 stops at 5 and says so), closure-4.2,
       closure-4.8 and closure-4.9 (the walks), closure-4.3 (the least current in both
       orders), closure-4.4 (a value off its axis fails), closure-4.10 (a seed that costs
       less than every feasible single change starts the search); runs AD and AH.
     - Answered. In run AH each family starts at its seed, run AD's least point. The S
       family reaches 70.3 uA at S55, 85.3 dB by budget, the V family 50.1 uA at V54,
       85.7 dB. No S point meets row 5, so V54 is chosen and the design description
       (section The choice) says why. Both searches stop at their count.
   * - V2
     - The 20 % asked of the closure's current against ngspice allows more current than
       row 5's margin.
     - serious
     - A point is kept only if row 5 holds with each tail raised by the model's
       tolerance near the limit, at least 10 %.
     - closure-4.5 (50.1 uA of core and 4.95 uA of lines meet 60 uA at the model's tail
       and miss it raised), closure-4.6 (the tolerance from the probe's figures, 15 %
       from a made-up file, garbled figures fail), settling-7.9 and settling-7.10 (the
       switched points within the tolerance); runs AH and AI.
     - Answered for the closure. The probe's least biases agree to the search's 0.5 %,
       and within 2.2 % with the switches in transistors (run AI), so the tolerance is
       10 %. V54 reads 46.0 uA at the model's tail and 50.1 uA raised (run AH). Open: the
       OTA sizing's ngspice tails against the closure's.
   * - V3
     - The closure moves capacitor ratios continuously, and phase B's DAC tap of every
       point in run R is a fraction of a unit, 0.40625 units at S12.
     - blocking
     - Drawn capacitors: whole units, and what is left of a unit as one square plate of
       its own, valued by the kit's MIM equation at each capacitor setting. m, c, b,
       b1, g, the pole radii and the loop are rebuilt from the drawn values at each
       setting, and the sizes file holds each capacitor's count or plate.
     - sizes-4.0 and sizes-4.1 (a fraction given as a count is refused, naming it, and
       a plate just past the kit's 2 to 30 um); settling-6.0 and settling-6.6 (the
       plate, m, c and the radius by hand at nominal and high); closure-1.0, closure-1.5
       and closure-1.7 (the committed quantisation line against the loop at the drawn
       values, median of 20 seeds); run AA.
     - Answered. S12's dac_b is a plate of 10.14 um, 0.40631 units at nominal, 0.40840
       at high and 0.40321 at low, with c of 0.37476, 0.36640 and 0.38717 and median
       SQNRs of 96.4, 97.0 and 96.8 dB. S12 reads 85.1 dB by budget and 102.3 uA
       against 85.2 dB and 103.6 uA in run V (run AA).
   * - V4
     - A flicker target handed to the OTA sizing cannot be met by it, as more pair area
       raises the summing node's capacitance and the noise gain with it.
     - serious
     - The closure sizes each device's area for its own flicker line, with the pair's
       gate in beta and in the noise gain, and hands the areas on.
     - closure-1.8 (the noise gain with the pair's gate, and the pair's flicker at its
       area against the kit's card values, by hand), closure-1.9 (the devices' growth in
       area); run AD.
     - Answered for the closure. Each role's L is a search axis, so its area follows its
       current and density, and the flicker target is the template's own at those areas,
       3.70 uV at V54 (run AH), with the areas in design/dsm.sizes.tcl. Open: the OTA's
       .noise flicker against it, and beta from the sized pair.
   * - V5
     - A CMFB amplifier sized to put the sinks' gate pole at the CM loop's bandwidth
       rings and settles in about twice the time.
     - serious
     - The sinks' gate pole at twice the CM crossover or more, with the divider tap's
       pole at the highest sheet resistance, and the phase margin printed.
     - overhead-1.0 (the margin, 65.53 degrees, and the step at twice the crossover by
       hand), overhead-1.1 (the divider's slow part by hand), overhead-1.2 (the sized
       loop settles to 1 % with 60 degrees, and 2 % less crossover does not),
       overhead-1.3 and overhead-1.4 (the amplifier's current by hand, its refusals),
       overhead-1.5 (the divider by hand); run AD.
     - Answered for the closure. At V54 the CM loop over 2.81 to 3.71 pF crosses at
       3.65 MHz with 64.6 degrees and leaves 1.00 % at the phase's end, for 2.21 uA (run
       AH). Open: the CM step bench on the sized OTA, and the block's own loads (K3).
   * - V6
     - In the one-set variant the input's common mode must equal the reference's, or
       each phase A puts Cin (vref_cm - u_cm) on the summing nodes.
     - minor
     - The sizes file names one common mode that the benches apply to the input and
       the reference, and the design description gives what a difference does.
     - settling-6.0 reads the common mode and settling-6.4 refuses a sizes file that
       names none; the figure is a hand calculation at the chosen point's capacitors.
     - Answered for the sizes and the description: 10 mV of difference moves the
       pair's common mode 6.1 mV off vcmi, reached with a time constant of about five
       clocks. No modulator bench applies it yet.
   * - K1
     - A sign-off record of the block costs far more than the six minutes first assumed,
       and the pole fault's five records run in series on one core.
     - blocking
     - The record's cost is measured on the schematic first, in CPU seconds and accepted
       time points a clock, and set against 30 minutes a record on one core. The closure
       weighs each set of switch styles by its record where it sizes the switches.
     - switches-3.0 (a record's minutes by hand), switches-3.1 and switches-3.2 (the set
       to draw in both orders); runs AJ and AK.
     - Open. The drawn switches cost 1.539 s and 498.6 accepted points a clock, 105
       minutes a record, with 462 devices and no comparator or flip-flops (run AJ). The
       rail set costs 0.546 s, 37 minutes (run AK), and cannot pass the summing nodes at
       ss and -40 C. The overload rule, the step limit and the tolerances' accuracy check
       are not built.
   * - K2
     - Every switch sits near mid-supply, where 5 um lvt transmission gates are three to
       sixteen times too slow at the cold corners, and the settling model has no switch.
     - blocking
     - Each switch gets a style and the least width whose time constant with its
       capacitor is 1 ns at its worst corner point (20 ns where it settles alone), within
       the 1.95 V rating at every corner point. Its on-resistance sits in its phase's
       network as the integrating capacitor's lag and the step's delivery, its junctions
       and gate in beta, the load and the noise gain, and its drivers and boost
       capacitors in the switched-node line and the area. The switch table holds the
       bootstrapped nfet and the on switch's capacitance.
     - tables-4.2 and tables-4.7 (each style and the capacitance against a direct
       ngspice run), switches-2.0 to switches-2.6 (the rating just past 1.95 V at ff,
       -40 C, 1.26 V, the ratio, the width by hand, the worst point in both orders, a
       style that cannot pass its node), switches-4.1 (a sizes file lacking a switch's
       entry fails), settling-2.6 to settling-2.8 (a switch in series against the hand
       calculation, ten times its width against none); runs AH, AI and AL.
     - Answered for the closure. At V54 the mid-supply switches are bootstrapped, from
       0.42 to 23.56 um, the worst on-resistance 138 ohm on C1 at ss and 125 C, and the
       switches take 0.52 uA and 2352 um2 (run AH). The model with the switches in
       transistors finds the least bias within 2.2 % of ngspice (run AI). The tails
       with and without switches read 27.42 and 27.42 uA in phase A and 12.11 and
       11.92 uA in phase B (run AL). Open: the block with its switches.

Misses
------

These are cases of the project's own tests, probes and faults that fail or that the
design survives. They are listed here and do not fail CI.

1. Four tests hold a listed miss and pass while the miss stands: spectrum-2.1,
   dsm-3.1, dsm-4.0 and noise-3.0 (misses 11 to 13 and 16). settling-5.1 held misses 14
   and 15 until the bench's mend and now holds none. Every other test passes (run X).
2. Probe S2 has no tests of its own, and its SNDR arithmetic is not compared with a
   hand calculation. Its figures show the trend of case S2 only. The tested loop gives
   the case at the own m: a leak of 1.03e-3 reads 77.0 dB against 77.9 dB by hand
   (dsm-4.3), and the ideal loop 97.8 dB (run J) where the probe read 94.1 dB at
   c = 0.5.
3. Fault pair_w_quartered_gain survives (R12). With xm1 and xm2 at 5 um, row 1 reads
   56.215 dB at worst (tt, 125 C, sample 7, run C), 4.0 dB under the unfaulted
   60.24 dB. It stays in signoff/pending with that figure.
4. Fault pair_w_quartered_gain_corners survives (R12). With the same patch, row 1 at the
   fifteen corner points reads 55.466 dB at worst (fs, 125 C, run C; 15 values from 55.466 to 60.418 dB),
   4.3 dB under the unfaulted 59.74 dB. It stays in
   signoff/pending with that figure.
5. Mismatch at the fourteen corner points other than tt was run once (run B), not in
   CI; the specification asks it at tt only. The faulted pair was not run under those
   samples.
6. kit.tcl compares W per finger only as W >= wmin x nf. A width whose share per finger
   is off the 5 nm grid (w 20.005 with nf 4) is not refused.
7. kit.tcl checks the outer limits of a device's bins only, not gaps between bins. The
   bins of nlowvt_model and plowvt_model were read and tile the whole L and W range, so
   nothing falls into a gap for the two lvt devices; other devices were not read.
8. The netlist check finds FET instances by their kit subckt names. An M line that
   names a kit model such as nlowvt_model directly is not checked.
9. The kit gives nfet_03v3_nvt a largest L of 9.08e-7 m, off the 5 nm grid. kit.tcl
   rounds a limit inward, so it quotes 0.905 um. Only the fallback OTA (design description,
   section The integrator) would use the device.
10. Test tables-4.5 holds the lookup between grid values at tt, 60 C, VSB 0.1 V and
    VDS 0.55 V against a lone transistor. Seven of its eight figures lie within 2 %, but
    the pfet at L = 0.6 um, between the grid's 0.5 and 0.75 um, reads fT 521.1 MHz
    against 504.1 MHz in the AC run, 3.4 % high (run F). The kit changes the pfet's
    bin at 0.5 um, so the curve in ln L is not smooth there. The test expects this one
    miss and fails on any other.
11. Test spectrum-2.1 holds the median SNR of 20 records of a sine in noise shaped by
    (1 - z^-1)^2 within 0.5 dB of the hand figure. It reads 131.44 dB against 130.92 dB,
    0.52 dB off (T10). The test expects this miss and fails if the median comes within
    0.5 dB.
12. Test dsm-4.0 asks a median SQNR of 100 dB or more from the ideal loop with the own m
    at -6 dBFS. It reads 97.8 dB, 5th percentile 89.6 dB (T8). The test expects the
    miss and fails once the floor is met.
13. Test dsm-3.1 holds the fold of the paper's alternating m2 sets, 0.1 % apart, within
    3 dB of design review R7's 74.4 dB. It reads 85.65 dB (T9). The test expects the
    miss and fails if the figure comes within 3 dB.
14. Closed. Test settling-5.1 held the model's slew time at tt in the paper's design
    case 26 % long against the ngspice step (run M), and run L showed the same at five
    of the fifteen points. The bench found its operating point by a transient (M2),
    and the pair was not biased as the model's figures said. With the bench mended the
    model slews 21.0 ns where ngspice slews 21.5 ns, and the test holds every case at
    the five corners within 20 %: the largest deviation is 6.4 % in slew time and
    14.0 % in error (run X).
15. Closed. Test settling-5.1 also held the two phases of the shared first cut against
    the ngspice step, and eleven comparisons missed by more than 20 % (runs P and Q).
    The cause was the bench's operating point (M2). With the bench mended phase A reads
    1.04 to 1.14 times ngspice at the five corners and phase B 1.04 to 1.09 times, and
    at the fifteen points phase A 1.00 to 1.16 times and phase B 0.84 to 1.12 times
    (run W).
16. Test noise-3.0 holds each device's in-band flicker noise against a .noise run of
    dipsit_ota at tt and 27 C. The tool takes the kit's weak-inversion term, which bounds
    the kit's model from above, and the nfets read 13 % to 18 % over ngspice. The
    folding sources, pfets nearer strong inversion, read 1.33 uV against 0.58 uV, 2.3
    times over. They give 5 to 8 % of the OTA's flicker (C4), so the closure's flicker
    line is about 0.5 dB high. The test expects this miss and fails on any other.
17. The closure does not sweep the split of B2's m1 tap between the phases. Every other
    split puts y[n-1] into phase A, where the comparator is still deciding it, and the
    settling model reads the built split only. The one-set family runs its own loop,
    with the input at z^-1, and its point V54 is chosen because no two-set point of the
    search meets row 5 (run AH, design description, section The choice).
18. The closure's OTA is a template: each role's gm/ID and L, 0.3 pF of output
    capacitance and the overhead lines. The output capacitance is a target for the OTA
    sizing, not a figure of a sized OTA, and the OTA's swing is 2 (VDD/2 - 4/(gm/ID))
    from the cascoded stacks' gm/ID. The second pole comes from the template's own
    devices at their densities, with today's widths and fingers per role at the role's
    L, but the pair's input capacitance is its cgg from the tables, about 10 % under the
    input admittance that the settling model reads from dipsit_ota (M2).
19. Both searches of run AH stop at their count of 60 points, the V family last moving
    down by 3.1 uA. A longer search might find less current; the count is the design
    review's bound (V1). The seeds hold run AD's least points, so a rerun starts where
    the last one ended and its result depends on them.
20. Run AH refuses 16 design points whose error rises with the current by more than a
    tenth of row 2's limit between two currents of the bisection, as at S20, 0.01877 %
    at 51.02 uA against 0.02053 % at 51.55 uA at fs and 125 C. Seven more, V5, V17, V19,
    V21, V40, V42 and V44, are refused as their sinks cannot reach the CM loop's
    crossover, and S2, S18, S23, S42, V2 and the paper's P1 to P3 as no set of switch
    styles passes a node within 50 um and the rating (c1.sum, or the input at FS
    1.05 V). They count toward the search's 60 points and are not moved to.
21. The settling model adds the lag of the integrating capacitor's switches to the
    second pole's. Against the exact network of one switch it reads 9 % under the error
    at 2 ns of lag (settling-2.8), less at the 0.28 to 0.40 ns of V54. The load
    capacitors' own switches, the sample tracking the output in phase A, count only as
    load, and the sampled copy's lag behind the output is not modelled.
22. The bias branches and ibias are diodes at the kit's least width of 0.42 um. Their
    mismatch against the mirrored devices, a few per cent of each mirrored current, is
    not counted in the closure; the OTA sizing's mismatch samples are to show it.
23. The CM loop's loads are row 2's networks with their 2 pF, not the modulator's own
    loads, and its step error is the envelope of the closed loop's modes. At run AD's V59 loop
    the envelope reads 1.00 % at the phase's end at the largest load, where the
    response's worst from the phase's end on reads 0.25 %, and 0.53 % against 0.51 % at
    the least load (probe CM). Both make the CMFB line conservative, by up to four times in the
    crossover's step error.
24. The switches' charge injection and clock feedthrough onto the floating C1 and C2
    and the summing nodes, and their leakage at 125 C, are not counted. The 50 um bound
    on a style rests on its overlap's coupling, about 15 fF into a picofarad, not on a
    bench.
25. A bootstrapped switch's boost circuit is counted, not drawn: its five devices'
    junctions as two least inverters' gates on the boosted node and their gates as
    three, and its ratio checked against the rating at the kit's high MIM setting
    against the least gate. The probe's bootstrapped gates are held by ideal sources
    (run AI), and so are the record probe's boosts as drawn there.
26. The switch ranges take the summing nodes at the benches' vcmi of 0.75 V and the
    outputs within half the loop's swing of VDD/2. The rail set fails there at ss and
    -40 C (c1.sum needs 165 um); a lower vcmi, which the CM loop's stage is to set
    (K5), moves both.
27. The rail's figures come from one least shifter and one pump at 24 um (runs AK and
    AM): 31.7 fC a clock beside the gates' charge, the leakage at ff and 125 C, 0.51 uA
    from the table at VDS 1.2 V against the probe's 1.19 uA and so scaled 2.34 times,
    and the pump's 4.2 and 22 pF per pC from nine loop runs with flying and reservoir
    squares of 18, 24 and 30 um whose inputs were not kept. The rail has no start-up
    path, and at ff and -40 C the shifter's least pair reaches 1.947 V of the 1.95 V
    rating.
28. The record's minutes come from one 64-clock run a set at tt, and its CPU moves by up
    to 20 % with other jobs on the machine. The comparator, the flip-flops and the
    extracted capacitance are not in it. With the switches as drawn the record probe's
    bits follow the behavioural loop for 36 of 64 clocks (run AJ); the loops part at a
    decision near v = 0, and the probe's ideal comparator and common-mode drift are not
    checked further.
29. dipsit_ota's CM loop is stable only with about 2 pF on each output and oscillates with
    the lighter loads of the closure's phase networks. No bench of the project reads the
    CM loop's gain or a CM step.
