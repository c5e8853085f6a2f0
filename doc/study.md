# Study of the reference paper's loop

The modulator follows the single-op-amp structure of "An Improved Architecture for
Multiple-Order Single-Bit Quantizer Based Over-Sampled Delta-Sigma Modulators"
(section II). This study writes that loop out as code, tests the paper's claims
against it, and picks the feedback weights m that the modulator will use.
`./dipsit ntf --order 2` and `./dipsit ntf --order 3` print the equations' figures,
which come from run G at the end. `./dipsit dsm` runs the behavioural loop, whose
figures come from run J, and the section Two realisations from run O, but for its
one-set variant, which comes from run Z.

## The loop

One integrator sums three branches, and the quantizer adds its error q to the
integrator's output v, so y = v + q:

| Branch | Paper | As derived here |
|---|---|---|
| B1, input | z^-n u, eq. (1) | b1 z^-n u |
| B2, bit feedback | (m1 z^-1 + ... + mn z^-n) y, eq. (2) | b (m1 z^-1 + ... + mn z^-n) y |
| B3, shaping | [(1 - z^-1) - (1 - z^-1)^n] (y - q), eq. (3) | a3 [(1 - z^-1) - (1 - z^-1)^n] (y - q) |

In the circuit each branch is a capacitor over the integrating capacitor Ci, so it
gets a ratio of its own: b1 for the input, b for the DAC's scale and a3 for B3. The
integrator is v (1 - z^-1) = B1 + B2 + B3. Putting y = v + q and moving every y term to
the left gives D y = (STF numerator) u + (NTF numerator) q:

| Order | D | NTF numerator | STF numerator |
|---|---|---|---|
| 2 | 1 - (1 + a3 + b m1) z^-1 + (a3 - b m2) z^-2 | (1 - z^-1)(1 - a3 z^-1) | b1 z^-2 |
| 3 | 1 - (1 + 2 a3 + b m1) z^-1 + (3 a3 - b m2) z^-2 - (a3 + b m3) z^-3 | (1 - z^-1)(1 - 2 a3 z^-1 + a3 z^-2) | b1 z^-3 |

For example, the paper's second-order m = (-1, 0) with a3 = b = 1 gives
D = 1 - z^-1 + z^-2 and NTF = (1 - z^-1)^2 / D. At z = 1 the weights alone set the
signal gain: STF(1) = -b1 / (b (m1 + ... + mn)) for both orders.

## Against the paper's equations

The paper puts a0 on every term of D (eqs. 8 and 14) and on both numerators (eqs. 6, 7,
12 and 13), so it cancels from NTF and STF. With a0 divided out, the derived forms
differ from the printed ones in every coefficient that holds a3, b or b1, and all
differences vanish at a3 = b = b1 = 1. The tool lists each one; for order 2 the NTF
numerator differs by (1 - a3) z^-1 - (1 - a3) z^-2. The paper's NTF = (1 - z^-1)^n / D
therefore holds only at a3 = 1.

The cancellation itself does not happen in the circuit. Eq. (9) gives each branch the
ratio a0 = a0s (1 + p1)/(1 + p2), but the integrator's memory, the 1 in 1 - z^-1, is Ci
against itself and stays 1. With a0 on every branch the second-order numerator is
(1 - z^-1)(1 - a0 z^-1): the second zero sits at z = a0, not at 1 (design review R2).

## Poles of the paper's m

The paper says of both examples that "the poles of NTF[z] all lies inside the unit
circle". They lie on it:

| Order | m | D | Poles | Radii | Verdict |
|---|---|---|---|---|---|
| 2 | (-1, 0) | 1 - z^-1 + z^-2 | 0.5 +- 0.866025j | 1.000000000, 1.000000000 | false |
| 3 | (-2, 2, -1) | 1 - z^-1 + z^-2 + 0 z^-3 | 0.5 +- 0.866025j, 0 | 1.000000000, 1.000000000, 0 | false |

The pair sits at 60 degrees, fs/6 or 166.7 kHz, where the STF has no bound. The
third-order m cancels the z^-3 term, so its D is the second-order D with a pole at
z = 0 added. `./dipsit ntf --order 2 --m '-1 0'` refuses the first m and exits 1, and
`--order 3 --m '-2 2 -1'` the second.

## Own m for order 2

The signal gain is STF(1) = -1/sum(m) at b1 = b = 1, so an m that moves the poles
inward by changing sum(m) also changes the gain; the rule of design review R1 (radius
0.9, peak 1.5) gave a gain of 4.08 and overloaded at -6 dBFS. We keep sum(m) = -1.
That leaves one free number, c = 2 + m1, with

D = 1 - c z^-1 + c z^-2, m = (c - 2, 1 - c), pole radius sqrt(c).

D(1) = 1 for every c, so the in-band noise does not depend on c. c only shapes the
noise outside the band. The NTF's peak gain is least at c = 0.314, where it is 2.7100
(`./dipsit ntf --order 2 --step 0.002`), so no c reaches the usual single-bit bound of
1.5 with unity signal gain. For c of 0.15
and less the peak lies at fs/2 and equals 4/(1 + 2c). We step c in eighths, so that m1
and m2 are whole counts of Cu/8, and keep the least peak:

| c | m1 | m2 | Radius | STF(1) | NTF peak | NTF at band edge | In-band noise |
|---|---|---|---|---|---|---|---|
| 0.125 | -1.875 | 0.875 | 0.353553 | 1 | 3.2000 | -76.44 dB | -107.52 dB |
| 0.25 | -1.75 | 0.75 | 0.500000 | 1 | 2.7541 | -76.44 dB | -107.52 dB |
| **0.375** | **-1.625** | **0.625** | **0.612372** | **1** | **2.7446** | **-76.44 dB** | **-107.52 dB** |
| 0.5 | -1.5 | 0.5 | 0.707107 | 1 | 3.0237 | -76.44 dB | -107.52 dB |
| 0.625 | -1.375 | 0.375 | 0.790569 | 1 | 3.6722 | -76.44 dB | -107.52 dB |
| 0.75 | -1.25 | 0.25 | 0.866025 | 1 | 5.1241 | -76.44 dB | -107.51 dB |
| 0.875 | -1.125 | 0.125 | 0.935414 | 1 | 9.6759 | -76.44 dB | -107.51 dB |

The in-band noise is the share of white quantisation noise that the NTF leaves in the
band of 1953 Hz (OSR 256); an unshaped quantizer leaves -24.08 dB. The chosen
m = (-1.625, 0.625) puts the poles at 0.1875 +- 0.5830j, radius 0.612372, with the NTF
peaking at 2.7446 at 252.5 kHz.

This is the equations' choice only. In the paper's realisation the B2 capacitors add up
to (3 - 2c) Cu, so a larger c puts less capacitance on the summing node. In the shared
realisation phase A's DAC tap is b (m1 + m2) C1 for every c, and c moves only phase B's.
The closure (design description, section The closure) read c = 0.25 and 0.5 at 84.4 and
84.2 dB by budget against 84.4 dB at c = 0.375 at the first cut (design review, runs R
and V). Its search takes c as one of its axes, and its chosen point has c = 0.25 with
one input set (design review, run AH).

## Own m for order 3

Order 3 has one more weight, so the poles can be placed freely and the signal gain set
by an input ratio of its own, b1 = D(1). We put the poles in a maximally flat pattern
and size it so that the NTF peaks at 1.5:

| Figure | Value |
|---|---|
| m | (-0.799739, 1.31134, -0.555586) |
| b1 = D(1) | 0.0439826 |
| D | 1 - 2.20026 z^-1 + 1.68866 z^-2 - 0.444414 z^-3 |
| Poles | 0.765431 +- 0.279313j, 0.669399 |
| Radii | 0.814801066 (pair), 0.669398551 |
| STF(1) | 1 |
| NTF peak | 1.5000 at 500 kHz |
| NTF at band edge | -87.53 dB |
| In-band noise | -120.06 dB |

The input ratio of 0.044 makes the input capacitor small beside the feedback
capacitors. The third-order loop is studied here and not built, because of its B3 ratio
below.

## The B3 ratio

A B3 ratio a3 other than 1 moves NTF zeros off z = 1. Order 2 keeps one zero at 1 and
moves the other to z = a3. Order 3 keeps one at 1 and splits the double zero into a
pair at a3 +- sqrt(a3^2 - a3), complex for a3 < 1. At the own m of each order:

| a3 | Order 2 zeros | Order 2 in-band noise | Order 3 zeros | Order 3 in-band noise |
|---|---|---|---|---|
| 0.98 | 1, 0.98 | -100.19 dB | 1, 0.98 +- 0.14j | -73.96 dB |
| 0.99 | 1, 0.99 | -104.30 dB | 1, 0.99 +- 0.099499j | -80.02 dB |
| 1 | 1, 1 | -107.52 dB | 1, 1, 1 | -120.06 dB |
| 1.01 | 1, 1.01 | -104.26 dB | 1, 1.110499, 0.909501 | -79.86 dB |
| 1.02 | 1, 1.02 | -100.15 dB | 1, 1.162829, 0.877171 | -73.88 dB |

The in-band noise rises by 3 dB at a3 = 1 - 0.00953 and 1 + 0.00944 for order 2, and at
a3 = 1 - 0.000224 and 1 + 4.32e-05 for order 3. Order 2 needs its B3 ratio within
about 1 %, which the common-centroid array of B3 against Ci (design description,
section Switches, capacitors and phases) is there to hold. Order 3 would need it within 4e-5, more than twenty times tighter
than the 0.1 % capacitor mismatch that design review R7 works with, so the third-order
loop of this structure keeps its shaping only with capacitors matched far better than
that.

## The behavioural loop

The equations above treat the quantizer as a gain of 1 plus white noise. The
behavioural loop in tcl/dipsit/dsm.tcl runs the circuit's branches clock by clock
instead, with a 1-bit comparator, and measures the bit stream with the method of row 4
(design description, section How SNDR is measured). Each capacitor has a ratio of its
own over Ci, a0 = a0s (1 + p1)/(1 + p2) as the paper's eq. (9) gives it, so a mismatch
draw gives every capacitor its own p:

| Branch | Capacitors in the loop of order 2 | Used |
|---|---|---|
| B1 | input_0, input_1 | on alternate clocks, as the input is held for two clocks |
| B2 | dac_1, dac_2 | every clock, one a tap, fed by the delayed bits |
| B3 | shaping_0, shaping_1 | on alternate clocks, each sample of v giving both taps |
| Integrator | integrating (Ci) | every clock |

A run is 96 clocks of warm-up and then the 4096 clocks of the record, with the input
sine in bin 5. The seed draws the capacitor errors, the sine's start phase and the
comparator's input noise of 1e-3 of the reference. The comparator noise is shaped like
the quantisation error and only keeps the seeds from repeating one another. Every figure
below is over seeds 1 to 20, as the median and the 5th percentile by nearest rank
(the least of the 20). The integrator output v is in units of the reference at b = 1.
In the circuit it scales with b, so with b = 1/8 the swing of 5.49 below is 0.69 of the
reference. The OTA's swing can be set as a clip on v.

### The floor

The ideal loop with the own m at -6 dBFS (`./dipsit dsm`, run J):

| Median | 5th percentile | Greatest | Spread | Swing | Largest step | Quantizer gain |
|---|---|---|---|---|---|---|
| 97.8 dB | 89.6 dB | 104.0 dB | 4.1 dB | 5.49 | 3.21 | 0.619 |

The median misses the floor of 100 dB that the tool is meant to reach (design review,
miss 12). The shortfall is worked out by hand, step by step, from the study's in-band
share of white noise (test dsm-4.1):

| Step | Figure |
|---|---|
| Quantizer gain 1, noise power (1 - A^2/2) / mean of abs(NTF)^2 = 0.2125, in-band share -107.52 dB | 105.2 dB |
| The loop's quantizer gain of 0.619, which makes the in-band NTF 1/0.619 larger | 101.1 dB |
| The method scales bins 2, 3, 7 and 8 to seven bins, which reads noise rising as f^4 2.62 dB high | 98.5 dB |
| The median of the estimate lies 1.08 dB above its mean | 99.5 dB |

The loop reads 97.8 dB against the hand figure of 99.5 dB. One record scatters by
4.1 dB here, more than the 2.7 dB that design review R8 found for white noise, because
the shaped noise sits mostly in bins 7 and 8.

The gain of the 1-bit quantizer is what the equations leave out. At the own m the
integrator swings to 5.5 references, so the comparator sees a large v and acts as a gain
of about 0.6. Each c of the own m's table, stepped in eighths (`./dipsit dsm --choices`,
run J):

| c | Median | 5th percentile | Swing | Largest step | Quantizer gain |
|---|---|---|---|---|---|
| 0.125 | 101.0 dB | 93.9 dB | 4.33 | 3.12 | 0.630 |
| 0.25 | 97.2 dB | 91.8 dB | 4.36 | 3.00 | 0.630 |
| **0.375** | **97.8 dB** | **89.6 dB** | **5.49** | **3.21** | **0.619** |
| 0.5 | 94.6 dB | 88.1 dB | 7.30 | 3.73 | 0.568 |
| 0.625 | 89.8 dB | 82.5 dB | 13.62 | 4.46 | 0.434 |
| 0.75 | 83.6 dB | 72.8 dB | 22.03 | 5.41 | 0.292 |
| 0.875 | 69.6 dB | 57.9 dB | 53.96 | 8.59 | 0.122 |

![SQNR of each c](figures/dsm_choices.png)

Only c = 0.125 reaches the floor with these seeds, and a median of 20 records moves by
about 1 dB from one set of seeds to the next. The own m keeps c = 0.375 (section Own m
for order 2), and the closure's search moves c from there.

### Capacitor mismatch

Every capacitor takes its own error of the given sigma (`./dipsit dsm --mismatch`,
run J):

| Sigma | Median | 5th percentile | Swing | Largest step |
|---|---|---|---|---|
| 0 | 97.8 dB | 89.6 dB | 5.49 | 3.21 |
| 0.1 % | 97.4 dB | 87.9 dB | 6.45 | 3.33 |
| 0.2 % | 95.9 dB | 90.1 dB | 6.21 | 3.30 |
| 0.5 % | 94.4 dB | 89.7 dB | 6.78 | 3.37 |
| 1 % | 95.0 dB | 79.8 dB | 6.46 | 3.38 |
| 2 % | 92.2 dB | 77.7 dB | 9.91 | 4.22 |

![SQNR against capacitor mismatch](figures/dsm_mismatch.png)

The loop tolerates mismatch because no capacitor that alternates carries the noise of
the loop unshaped. The input sets alternate, but the input has nothing near fs/2 to
fold. Each B3 set adds a sample of v and takes the same charge away one clock later, so
a difference between the sets reaches the integrator through (1 - z^-1) and is
first-order shaped. A 1 % difference between the two B3 sets reads 97.5 dB (test
dsm-3.2). This B3 cannot be built with passive switched capacitors, though. Giving a
sample's charge to the summing node empties the capacitor, so the second tap needs a
fresh sample (design review, F3). The loop keeps it as the paper's equations run with
capacitors, and the circuit takes the shared realisation of the section Two
realisations, which has no B3.

### Alternating sets in the paper's scheme

The paper makes every second delay with two alternating sets (section III), including
the bit of B2's tap m2. A difference D between those two sets multiplies the bit by
(D/2)(-1)^n, which moves its noise near fs/2 into the band unshaped. The bit is +-1, so
the quantisation noise has the power (1 - A^2/2) / mean of abs(NTF)^2, and the folded
power is

e = (D/2)^2 m2^2 abs(NTF(-1))^2 (1 - A^2/2) / (mean of abs(NTF)^2 OSR).

With D = 0.1 %, m2 = 0.625, NTF(-1) = 4/1.75 and a mean of 4.114, that gives 84.7 dB at
-6 dBFS. The loop with the paper's scheme reads a median of 85.65 dB (test dsm-3.0), and
65.7 dB at D = 1 % (test dsm-3.2), 20 dB lower as the formula has it. Design review R7
quotes 74.4 dB for 0.1 %. We do not reproduce it, as the review does not say which branch
alternates, at which m, or how the set difference is counted (design review, miss 13).

### The B3 ratio

The loop at a3 other than 1, no mismatch (`./dipsit dsm --mismatch`, run J), beside the
in-band noise of the equations from the section The B3 ratio above:

| a3 | Median | 5th percentile | In-band noise of the equations |
|---|---|---|---|
| 0.98 | 92.7 dB | 85.0 dB | -100.19 dB |
| 0.99 | 94.9 dB | 87.0 dB | -104.30 dB |
| 0.995 | 94.6 dB | 90.1 dB | |
| 1 | 97.8 dB | 89.6 dB | -107.52 dB |
| 1.005 | 97.1 dB | 89.3 dB | |
| 1.01 | 94.3 dB | 88.7 dB | -104.26 dB |
| 1.02 | 89.2 dB | 85.0 dB | -100.15 dB |

![SQNR against the B3 ratio](figures/dsm_b3.png)

The equations put 7.3 dB more noise in band at a3 = 0.98 and 1.02. The loop loses 5.1
and 8.6 dB, which agrees within the scatter of a median of 20. At a3 = 0.9 the loop
loses 18.2 dB (test dsm-4.2).

### Input level

The ideal loop against the input level (`./dipsit dsm --levels`, run J):

| Level | Median | 5th percentile | Swing | Quantizer gain |
|---|---|---|---|---|
| -40 dBFS | 67.3 dB | 64.4 dB | 3.32 | 0.811 |
| -30 dBFS | 77.6 dB | 72.6 dB | 3.44 | 0.797 |
| -20 dBFS | 88.7 dB | 83.9 dB | 3.77 | 0.773 |
| -15 dBFS | 92.6 dB | 87.6 dB | 4.67 | 0.766 |
| -10 dBFS | 95.1 dB | 89.9 dB | 4.33 | 0.713 |
| -6 dBFS | 97.8 dB | 89.6 dB | 5.49 | 0.619 |
| -3 dBFS | 92.0 dB | 87.0 dB | 8.25 | 0.434 |
| -1 dBFS | 86.9 dB | 78.3 dB | 23.45 | 0.281 |
| 0 dBFS | 61.6 dB | 57.9 dB | 130.63 | 0.025 |

![SQNR against input level](figures/dsm_levels.png)

The SQNR rises by 10 dB a decade of level up to -10 dBFS and peaks at -6 dBFS, where row
4 measures. Above that the quantizer's gain falls, the swing grows and the loop
overloads at full scale.

### A leaky integrator

With a leak e in the integrator's memory the NTF numerator becomes
1 - (2 - e) z^-1 + z^-2, flat at e/k in the band for a quantizer gain k. The second
review's case S2, e = 1.03e-3, reads 77.0 dB at the own m against 77.9 dB by that
formula (test dsm-4.3). The closure runs the loop at the OTA's gain of 59.7 dB and at
50 dB, its gain target.

## Two realisations

The loop above can be built in two ways. The paper's way, which we call the resampled
realisation, has one integrator that sums B1, B2 and B3 in every clock, B3 sampling v and
giving it back. The design review of the closure's feasibility (findings F1, F3 and F5)
showed that it cannot meet rows 2, 4 and 5 together, so the modulator is built in the
shared realisation, where one OTA serves two integrators in turn. This section derives
the shared loop, runs both side by side and records the paper's realisation as the
first two attempts at row 4.

### The shared loop

At a3 = 1 the loop is a double integration. The change d[n] = v[n] - v[n-1] obeys
d[n] = d[n-1] + b1 u[n-2] + b (m1 y[n-1] + m2 y[n-2]), so d can be held on a
capacitor of its own. One OTA integrates twice in each clock:

| Phase | State equation | Integrating capacitor |
|---|---|---|
| A | e[n] = (1 - e1) e[n-1] + b1 u[n-2] + b ((m1 - s) y[n-1] + (m2 + s) y[n-2]) | C1 |
| B | v[n] = (1 - e2) v[n-1] + g e[n] + g b s y[n-1] | C2 |

g is C2's input capacitor over C2, s the share of the m1 tap that phase B takes, and e1
and e2 the integrators' leaks. The comparator sees only the sign of v, so the linear
model refers its error to v/g, y = v/g + q. Phase B's equation times 1 - (1 - e1) z^-1,
with phase A put in, leaves a factor g on D and on both numerators
(`./dipsit ntf --realisation shared`, run O). Divided out:

| Part | Shared realisation | At e1 = e2 = 0 |
|---|---|---|
| D | 1 - (2 - e1 - e2 + b m1) z^-1 + (1 - e1 - e2 - b m2 + e1 e2 - b e1 s) z^-2 | 1 - (2 + b m1) z^-1 + (1 - b m2) z^-2 |
| NTF numerator | (1 - (1 - e1) z^-1)(1 - (1 - e2) z^-1) | (1 - z^-1)^2 |
| STF numerator | b1 z^-2 | b1 z^-2 |

Without leaks these are the resampled loop's D, NTF and STF at a3 = 1, for any g > 0 and
any split s. The tool checks this by cross-multiplying N/D of the two loops, at g = 1 and
0.5 and with s left a symbol. Phase B's DAC tap must carry the factor g for it to hold.
Built as b s alone, the check fails at g = 0.5 (test ntf-7.3). The split s = m1 leaves
phase A only the tap b (m1 + m2) y[n-2], so the comparator has all of phase A to decide.
s = -m2 is the other simple split, with b (m1 + m2) y[n-1] in phase A and -b m2 y[n-1]
in phase B. With leaks, s stays in D as -b e1 s z^-2 and moves the poles a little.

With leaks the shared loop's zeros move along the real axis to 1 - e1 and 1 - e2. The
resampled loop with one leak e keeps its zeros on the unit circle and turns them by
+-sqrt(e) (design description, section The integrator). At e1 = e2 = 1e-3 and the own m
(run O):

| Loop | NTF zeros | NTF at the band edge | In-band share of white noise |
|---|---|---|---|
| no leak | 1, 1 | -76.44 dB | -107.52 dB |
| shared, e1 = e2 = 1e-3 | 0.999, 0.999 | -76.41 dB | -107.44 dB |
| shared, e1 = 1e-3, e2 = 2e-3 | 0.999, 0.998 | -76.33 dB | -107.30 dB |
| resampled, e = 1e-3 | 0.9995 +- 0.031619j, 5.03 kHz | -61.43 dB | -84.53 dB |

A zero at 0.999 sits at about 160 Hz of the band's 1953 Hz, so it costs almost nothing.

### The one-set variant

The shared loop above takes the input on two alternating capacitor sets, as the paper
does for its delay of two clocks. The one-set variant keeps a single input capacitor Cin
per half. It samples u in phase B, and in phase A its input plate goes to the DAC
reference of y[n-2], so it gives Cin (u[n-1] - Vref y[n-2]). That capacitor is then also
phase A's DAC tap. With the leaks left out, the three ways of bringing in the input read:

| Loop | Input branch | Input capacitors |
|---|---|---|
| paper, resampled | B1 = z^-2 u, eq. (1), summed with B2 and B3 into v | two sets on alternate clocks, each holding u for two clocks |
| shared, two sets | phase A, e[n] = e[n-1] + b1 u[n-2] + b ((m1 - s) y[n-1] + (m2 + s) y[n-2]) | two sets on alternate clocks, beside phase A's DAC taps |
| shared, one set | phase A, e[n] = e[n-1] + b1 (u[n-1] - y[n-2]) | one set, which is phase A's DAC tap too |

Phase B stays v[n] = v[n-1] + g e[n] + g b s y[n-1]. Phase A of the variant has no
y[n-1] term, so the split is s = m1. Its y[n-2] term is -b1, so b1 = -b (m1 + m2). For
the own m, whose weights sum to -1, that is b1 = b. The input ratio is no longer free of
the DAC's ratio. The shared first cut already has b1 = b = 1/8, so the variant keeps its
capacitor ratios and drops the second input set and phase A's DAC tap.

The NTF does not change. The change of v divided by g, d[n] = e[n] + b m1 y[n-1], still
obeys the double integration d[n] - d[n-1] = X[n], and X[n] = b1 u[n-1] + b (m1 y[n-1] +
m2 y[n-2]) keeps the two-set loop's bit terms. Only the input comes one clock sooner.
So D and the NTF are the two-set loop's, and the STF numerator is b1 z^-1 where the
two-set loop has b1 z^-2. In band the signal sees one clock less of delay and the same
gain, STF(1) = 1.

`./dipsit ntf --realisation shared --sets 1` derives the variant from its state
equations (run Z). With g divided out and s = m1 its D is the two-set loop's, the leak
term -b e1 m1 z^-2 included (test ntf-8.0). Cross-multiplied against the resampled loop
at a3 = 1, its NTF is equal and its STF times z^-1 is equal, at g = 1 and 0.5 and with m1
left a symbol (test ntf-8.1). The tool refuses any split other than m1 and any b1 other
than -b (m1 + m2) for the variant (test ntf-8.2).

The variant's input common mode must equal the reference's. Its capacitor samples u at
u's common mode u_cm and is then switched to the reference, so unless the two are equal
each phase A puts Cin (vref_cm - u_cm) on the summing node. The behavioural loop models
the differential charge only and does not show this.

`./dipsit dsm --realisation shared --sets 1` runs the variant in the behavioural loop.
At the circuit's ratios, b = 1/8, g = 1/4 and C2 = C1/2, with 59.7 dB of OTA gain and the
input node's capacitance left at 0, over seeds 1 to 20 (run Z):

| Loop | Median | 5th percentile | Phase A swing of e |
|---|---|---|---|
| shared, two sets, b1 = 1/8 | 96.6 dB | 89.7 dB | 0.403 |
| shared, one set | 97.0 dB | 91.8 dB | 0.405 |

The swing is in units of the reference, 0.36 V at FS 0.9 V for both. The two loops agree
within the scatter of a median of 20. Fed the same record, the two give other bits, as the
variant takes the input one clock sooner. Fed the record one clock late, the variant gives
the two-set loop's bits exactly at infinite gain, over seeds 1 to 20 (test dsm-8.0).

### The behavioural loops side by side

`./dipsit dsm --realisation shared` runs the two state equations clock by clock with
each capacitor's own error. Each phase is solved by its charge balance with the OTA's
gain A and the capacitance cp of the OTA's input node. That node keeps its voltage, about
-v/A, from one phase into the next unless the OTA's input is shorted in the non-overlap,
as the design does (design description, section Switches, capacitors and phases). The loop also records where each phase's output starts and how far it
moves, for the settling model.

On one seeded record at infinite gain and with no mismatch the two realisations give the
same bits, at g = 1 and 0.5 and with either split, and swapping m1 and m2 changes them
(test dsm-7.0). The seed draws the sine's phase and the comparator's noise first and the
capacitor errors last, so that both loops see the same record. Run J drew the errors
first, so run O's figures for the resampled loop differ from run J's by the scatter of a
median of 20, 96.4 dB against 97.8 dB at the floor.

Each figure is the median over seeds 1 to 20 at -6 dBFS with its 5th percentile (run O).
The first rows use b = 1 as the sections above do. The rows at b = 1/8 take the circuit's
ratios: the resampled network of the paper's first cut (design/dsm.resampled.sizes.tcl,
FS 0.6 V) and the shared first cut (design/dsm.sizes.tcl, FS 0.9 V, g = 1/4, C2 = C1/2).

| Case | Resampled | Shared |
|---|---|---|
| ideal, b = 1 | 96.4 dB, 91.5 dB | 96.4 dB, 91.5 dB |
| leak 1e-3 on each integrator, b = 1 | 76.7 dB, 72.7 dB | 95.6 dB, 91.3 dB |
| capacitor sigma 1 %, b = 1 | 94.8 dB, 86.0 dB | 96.5 dB, 90.9 dB |
| capacitor sigma 2 %, b = 1 | 90.8 dB, 75.4 dB | 94.8 dB, 90.7 dB |
| ideal, b = 1/8 | 96.2 dB, 92.1 dB | 96.2 dB, 92.1 dB |
| 59.7 dB of OTA gain, b = 1/8 | 69.6 dB, 62.5 dB (cp 0.04 Ci) | 95.8 dB, 90.7 dB (cp 0.02 C1) |
| 59.7 dB and sigma 1 %, b = 1/8 | | 95.8 dB, 90.6 dB |
| 59.7 dB, input node not shorted, b = 1/8 | | 97.6 dB, 91.5 dB |

The leak of 1e-3 costs the resampled loop 20 dB, as the formula e/k in band has it
(78.2 dB by hand, test dsm-7.4), and the shared loop less than its scatter. At 59.7 dB,
the OTA's worst corner point after extraction, the resampled network leaks
e = 19.25/8 over A, 2.49e-3, and reads 69.6 dB against 70.3 dB by hand (test dsm-7.5).
The capacitance cp is the pair's gate, 0.185 pF at ss and 125 C, over the integrating
capacitor. With the OTA's input shorted in the non-overlap it only adds to each phase's
leak. Not shorted, the node carries about -v/A into phase A, a cross term of about cp/A
from v into e that splits the zeros by its square root, under 0.005 here. Both stay inside
the scatter.

Every capacitor of the shared loop but C2 changes the record when it is off alone. C2
alone only scales v, which the comparator does not see (test dsm-7.7). No ratio sets a
zero, so mismatch costs little. The loop keeps its floor at a sigma of 1 % and loses
1.6 dB at 2 %. An error of g alone, C2's input capacitor against phase B's DAC tap, moves
the poles but not the zeros (`./dipsit dsm --realisation shared --mismatch`, run O):

| Error of g | -2 % | -1 % | -0.5 % | 0 | 0.5 % | 1 % | 2 % |
|---|---|---|---|---|---|---|---|
| Median | 94.9 dB | 97.2 dB | 97.8 dB | 96.4 dB | 96.4 dB | 97.4 dB | 96.4 dB |
| 5th percentile | 90.9 dB | 89.4 dB | 92.8 dB | 91.5 dB | 90.8 dB | 89.9 dB | 91.7 dB |

g itself trades the swing of v against phase B's feedback factor. At 59.7 dB and the
circuit's ratios g = 1/4, 1/2 and 1 read 95.8, 96.0 and 97.4 dB, the same within the
scatter. Their swings and largest changes, in units of the reference at b = 1/8 over the
20 seeds:

| g | e swing | e change | v swing | v change |
|---|---|---|---|---|
| 1/4 | 0.393 | 0.187 | 0.194 | 0.104 |
| 1/2 | 0.377 | 0.187 | 0.347 | 0.200 |
| 1 | 0.377 | 0.187 | 0.682 | 0.402 |

At FS 0.9 V and g = 1/4, e swings to 0.35 V and v to 0.17 V. The OTA's gain falls as its
outputs leave balance, and at 125 C it is well under 59.7 dB where e reaches 0.35 V, so
the loop's leak there is larger than this study takes. The resampled network's v swings
to 0.76 of its 0.6 V, 0.46 V, at the same gain.

### What each realisation asks of the OTA

| Figure | Resampled, first cut | Shared, first cut |
|---|---|---|
| capacitance beside the integrating capacitor | 19.25 units beside Ci = 8 | 4 beside C1 = 16 in phase A, 2.41 beside C2 = 8 in phase B |
| feedback factor at ss, 125 C, pair included | 0.290 | 0.788 in phase A, 0.746 in phase B |
| noise gain sum(C_s)/Cin, pair included | 19.6 | 2.2 in phase A, phase B's noise shaped by the first integrator |
| largest step of the output | 0.244 V | 0.334 V in phase A, 0.133 V in phase B, each from where its output starts |
| settling error at 200 ns with today's OTA, worst point | 44.0 % at ss, 125 C | 134.0 % at ss, 125 C, phase A |

The settling figures come from `./dipsit settle` (design description, section Settling
of the integrating phases, and design review, run P). The shared network's time constants
are far shorter, 64 ns in phase A and 45 ns in phase B at ss and 125 C against 178 ns.
But phase A's step is larger, the sample capacitor and the OTA's own output starting at
the common mode, and it jumps by 127 % through the large C1, so today's OTA, with 10.6 uA
of slew current into 5.84 pF, slews for 384 ns. The OTA sizing from the tables is to give
it the slew current that phase A needs.

### Row 4's route in the paper's realisation

Row 4 asks at least 80 dB. Two attempts are recorded for the paper's realisation, from
the formulas and the project's own runs.

Attempt one is the first-cut network: Ci of 8 units, 19.25 units beside it on the summing
node, 16 of them B3, at FS 0.6 V. With the OTA's 59.7 dB the integrator leaks 2.49e-3 and
the loop reads 69.6 dB from quantisation alone (run O). The feedback factor of 0.29 leaves
today's OTA 44.0 % off at 200 ns (run P), and the OTA's white noise reaches the input
times 19.6, about -78 dBFS in the band at ss (design review, C1).

Attempt two is its best point with the cheapest B3: one capacitor charged to the
difference of two samples of v, so that B3 puts a3 Ci on the summing node once instead
of twice. That leaves 11.25 units beside Ci = 8, a feedback factor of 0.41 and a leak of
1.41/A, 1.46e-3 at 59.7 dB, where the loop reads 75.0 dB (run O, `--leak 1.46e-3`). The
noise gain is still 11.6. The closure review's hand figures put this point at 73.4 dB
mean for 82.5 uA (design review, F1); they are the reviewers' figures, not a run of ours.

Neither attempt reaches row 4's limit, and correlated double sampling, which would
rescue the zeros, doubles the power of the white noise that already misses its line. The shared
realisation removes both causes, which is why it is built.

## How the figures are checked

Each kind of figure is held against a hand calculation or a second method in
tests/ntf.test:

| Figure | Compared with | Test |
|---|---|---|
| D of the paper's m, radii 1 within 1e-9 | hand reduction to 1 - z^-1 + z^-2 | ntf-2.0 |
| NTF numerators | the factored forms above, symbolically | ntf-1.1, ntf-1.2 |
| roots | companion matrix against Durand-Kerner and known roots, a double root among them | ntf-2.1 |
| NTF peak | 4/(1 + 2c) at c = 0.125; a dense grid of the closed form at c = 0.375 | ntf-4.0, ntf-4.1 |
| in-band noise and band edge | pi^4/(5 OSR^5), pi^6/(7 OSR^7 D(1)^2) and (2 sin(pi/(2 OSR)))^2 | ntf-4.3 |
| B3 tolerance | the in-band integrals w^2 (d^2 + w^2) and w^2 (d -+ w^2)^2 | ntf-4.4 |
| STF(1), the zero at a3 | -b1/sum(m), z = a3 | ntf-3.2, ntf-3.4 |
| signal bins | (A N)^2 (1/16 + 2/64) for a coherent sine under the periodic Hann window | spectrum-1.1 |
| SNR of a sine in white noise | A^2 N / (28 sigma^2), and the median of the estimate | spectrum-2.0, spectrum-2.2 |
| SNR of a sine in shaped noise | the Hann window's moments on a density rising as f^4 | spectrum-2.1, spectrum-2.2 |
| the loop's first clocks and every clock of a record | v by hand, and the branches of eqs. (1), (2) and (4) | dsm-1.0, dsm-1.1 |
| a0 per capacitor | B3 sets 1 % large against a3 = 1.01, Ci 1 % large against every ratio over 1.01 | dsm-2.0, dsm-2.1 |
| the fold of alternating sets | the formula of the section Alternating sets in the paper's scheme | dsm-3.0 |
| the floor, the leak | the steps of the section The floor, and e/k in band | dsm-4.1, dsm-4.3 |
| the shared loop's D, NTF and STF | the resampled loop's, cross-multiplied, at g = 1 and 0.5 | ntf-7.2, ntf-7.3 |
| the one-set variant's D, NTF and STF | the forms by hand, and the resampled loop's cross-multiplied, the STF one clock later | ntf-8.0, ntf-8.1 |
| the one-set variant's bits | the two-set loop's on the record one clock later, seeds 1 to 20 | dsm-8.0 |
| zeros with leaks | 1 - e1 and 1 - e2; acos(1 - e/2) for the resampled loop | ntf-7.4, ntf-7.5 |
| the shared loop's bits | the resampled loop's on one seeded record, and its state equations clock by clock | dsm-7.0, dsm-7.1 |
| a phase's charge balance | (1 + A + cp)/(1 + A + r + cp) by hand, and the charge carried on the input node | dsm-7.2 |
| leak and finite gain in both loops | e/k in band for the resampled loop, the floor's scatter for the shared one | dsm-7.4, dsm-7.5 |
| the shared loop against a circuit | an ngspice transient of the two integrators with ideal switches and a fixed-gain OTA | transient-1.0 |

The tests of the spectrum and of the loop are in tests/spectrum.test, tests/dsm.test and
tests/transient.test.
The tool computes every root twice, by the companion matrix and by Durand-Kerner, and
stops with an error if the two differ by more than 1e-6. A pole counts as inside when
its radius is under 1 - 1e-9, since a pole on the circle may come out a hair under 1.

## Runs

Run G
: `./dipsit ntf --order 2`, `./dipsit ntf --order 2 --step 0.002` and
  `./dipsit ntf --order 3` on commit 82eb8d9.

Run H
: `make test-tool` on commit 82eb8d9: 104 passed, 0 failed, 33 of them in tests/ntf.test
  and 9 in tests/poly.test.

Run J
: `./dipsit dsm` and `make plots` (`./dipsit dsm --mismatch`, `--levels` and
  `--choices`, each with `--plot doc/figures`) on commit c77f865. The plots in
  doc/figures come from this run, and each names its command in its title.

Run O
: on commit 635c75d, `./dipsit ntf --realisation shared` with `--g 0.25 --e1 1e-3
  --e2 2e-3` and without options; `./dipsit dsm` and `./dipsit dsm --mismatch`, each
  alone, with `--leak 1e-3` and with `--realisation shared`; at `--b 0.125 --b1 0.125`
  the resampled loop alone, with `--gain 59.7 --cp 0.04` and with `--leak 1.46e-3`, and
  the shared loop with `--c2 0.5` at `--g` 0.25, 0.5 and 1, each alone and with
  `--gain 59.7 --cp 0.02`, and at g = 0.25 with those and `--short 0` or `--sigma 0.01`.

Run Z
: on the working tree after commit 6bfab6a, one tclsh each, `./dipsit ntf --realisation
  shared --sets 1` and `./dipsit dsm --realisation shared --b 0.125 --g 0.25 --c2 0.5
  --gain 59.7` with `--sets 1` and with `--b1 0.125`.
