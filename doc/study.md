# Study of the reference paper's loop

The modulator follows the single-op-amp structure of "An Improved Architecture for
Multiple-Order Single-Bit Quantizer Based Over-Sampled Delta-Sigma Modulators"
(section II). This study writes that loop out as code, tests the paper's claims
against it, and picks the feedback weights m that the modulator will use.
`./dipsit ntf --order 2` and `./dipsit ntf --order 3` print everything below; the
figures come from run G at the end.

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

This is the equations' choice only. The B2 capacitors add up to (3 - 2c) Cu, so a larger
c puts less capacitance on the summing node. The closure table (design description,
section How the tool sizes the readout) weighs that noise gain against the swing and the SQNR at -6 dBFS of the behavioural
loop, and may move c. Neither the behavioural loop nor the closure exists yet.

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

The tool computes every root twice, by the companion matrix and by Durand-Kerner, and
stops with an error if the two differ by more than 1e-6. A pole counts as inside when
its radius is under 1 - 1e-9, since a pole on the circle may come out a hair under 1.

## Not done here

The SQNR at -6 dBFS of each m, the capacitor mismatch of each branch (a0 per capacitor)
and the choice of c by the closure need the behavioural loop (design description, section
How the tool sizes the readout), which is not built yet. Design review R1 asks for that SQNR.

## Runs

Run G
: `./dipsit ntf --order 2`, `./dipsit ntf --order 2 --step 0.002` and
  `./dipsit ntf --order 3` on commit 82eb8d9.

Run H
: `make test-tool` on commit 82eb8d9: 104 passed, 0 failed, 33 of them in tests/ntf.test
  and 9 in tests/poly.test.
