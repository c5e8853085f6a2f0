# Dipsit readout: design description

Dipsit is a temperature-sensor readout for SKY130 at 1.2 V. A PTAT front end turns the
die temperature into a small voltage, and a second-order switched-capacitor delta-sigma
modulator with a single op-amp turns that voltage into a bit stream. The modulator
follows the structure of "An Improved Architecture for Multiple-Order Single-Bit
Quantizer Based Over-Sampled Delta-Sigma Modulators" (sections II and III), with the
changes that this description gives and explains. The repository also holds the tool
that sizes the readout, `dipsit`, and the Magic builders that draw it.

The decimation filter that turns the bit stream into a temperature reading is not part
of this design.

## Signal path

The PTAT cell biases a pair of lvt transistors in weak inversion at a width ratio N. Their
gate-source voltages then differ by n kT/q ln N, which rises linearly with absolute
temperature. That difference is the modulator's differential input. The modulator
integrates it against a feedback of plus or minus its reference Vrefp - Vrefn, chosen by
its earlier bits, and sends out one bit a clock. Averaged over many clocks, the density
of ones follows the input.

The modulator runs at fs = 1 MHz with an oversampling ratio of 256, so the signal band
ends at 1953 Hz. Temperature moves far slower than that, so the band only sets how much
quantisation and circuit noise the reading collects. Full scale is the reference
difference, taken as a sine's peak, so a sine of half the reference difference is at
-6 dBFS, the level at which the specification judges the signal-to-noise ratio.

| Block | Cell | Job | State |
|---|---|---|---|
| PTAT front end | dipsit_ptat | temperature to a differential voltage, with a 4-bit trim | not built |
| op-amp | dipsit_ota | the modulator's one OTA, serving both integrators in turn | signed off in DRC, LVS and extraction |
| comparator | dipsit_comp | the 1-bit quantizer, with an SR latch that holds the bit | not built |
| delay flip-flops | dipsit_dff | the bit delayed by one and two clocks for the feedback taps | not built |
| modulator | dipsit_dsm | the OTA, comparator, flip-flops, switches and capacitors of the loop | not built |

## Specification

The specification holds ten rows, judged after Magic extraction at every corner below.
The limits are the specification's own. The project's copy of the locked limits file is
signoff/dipsit.limits.toml, and nothing in the project restates a limit with another
number.

| Row | Figure | Limit | Cell | Judged at |
|---|---|---|---|---|
| 1 | OTA DC gain, open loop | at least 55 dB | dipsit_ota | 30 mismatch samples at tt at three temperatures, and the five corners at three temperatures |
| 2 | integrator settling error at 200 ns into 2 pF | at most 0.1 % | dipsit_ota | the five corners at three temperatures |
| 3 | output common mode against its target | -30 mV to +30 mV | dipsit_ota | as row 1 |
| 4 | modulator SNDR at -6 dBFS, 4096-clock record | at least 80 dB | dipsit_dsm | the five corners |
| 5 | total current | at most 60 uA | dipsit_dsm | the five corners |
| 6 | core area | at most 50000 um2 | dipsit_dsm | layout |
| 7 to 9 | the tool's predicted OTA gain, GBW and input noise against ngspice | within 20 % | dipsit_ota | the five corners at three temperatures |
| 10 | the tool's kT/C against .noise of the sampling switch and its capacitor | within 20 % | bench's own | the five corners |

Two more rows are printed and gate nothing. One is the temperature error after trim and
one-point calibration, within -1.5 C to +1.5 C from -40 C to 125 C, and the other tells
whether the trim range covers each of 30 samples.

### Corners

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | nominal |
| ss | ss | 1.14 V | 125 C | high |
| ff | ff | 1.26 V | -40 C | low |
| sf | sf | 1.20 V | -40 C | nominal |
| fs | fs | 1.20 V | 125 C | nominal |

The OTA's rows run each corner at -40, 27 and 125 C as well, which gives fifteen corner
points. The sizing tool works on the same fifteen points. A row that draws mismatch
samples runs at tt only, so rows 1 and 3 appear twice, once with 30 samples at tt and
once at every corner point without mismatch.

Watch the names sf and fs. For the lvt devices the kit's sf is fast N and slow P. At
gm/ID 12 the pfet needs 0.92 V of VSG at sf and 0.23 V at fs (device tables, section
Checks against a second simulation). The tool therefore picks a worst corner by the
figure it measures, never by the corner's name. dipsit::worst::pick takes the sense of a
row's limit: the least value is worst under a minimum, the greatest under a maximum, and
the farthest from the centre in a window. For example, the weakest pfet_01v8_lvt at
VGS 0.6 V is at sf, with 2.0 uA/um against 3.0 uA/um at ss.

### How SNDR is measured

Row 4 takes 96 clocks to settle the loop and then 4096 clocks of the bit. The input
sine sits in bin 5 (1220.7 Hz), so the record holds whole periods, and it is weighted
by a periodic Hann window. The signal is bins 4 to 6. Noise and distortion are bins 2
to 8 without the signal bins, scaled by 7 over the number of bins used. Bins 0 and 1
count as DC and are left out. kT/C and OTA noise are on, from seeded sources.

Only four bins carry the noise, and shaped noise lies mostly in bins 7 and 8, so one
record scatters by about 2.7 dB (design review, R8). The design therefore aims at a
mean of 88 dB or more at the worst corner, three of those scatters above the limit.
Scaling four bins to seven also reads noise that rises as f^4 about 2.6 dB high, and the
median of many records lies about 1 dB above their mean (Study of the reference paper's
loop, section The floor). tcl/dipsit/spectrum.tcl measures the behavioural loop by this
method and refuses a record that is not 4096 finite points or whose largest in-band bin
is not the input bin.

## The loop

The paper's loop sums three branches into one integrator, and the comparator reads
its output v. With the quantizer's error q the bit is y = v + q. For order 2:

| Branch | Realises | In the circuit |
|---|---|---|
| B1, input | b1 z^-2 u | the input sampled and passed on two clocks later |
| B2, bit feedback | b (m1 z^-1 + m2 z^-2) y | one DAC capacitor for each tap, fed by the flip-flops' delayed bits |
| B3, shaping | a3 (z^-1 - z^-2) v | in the paper, samples of v given back after one and two clocks, and here the state e of the first integrator (section The realisation) |

B3 is the paper's [(1 - z^-1) - (1 - z^-1)^2](y - q), which reduces to (z^-1 - z^-2) v.
Closing the loop gives

D = 1 - (1 + a3 + b m1) z^-1 + (a3 - b m2) z^-2,
NTF = (1 - z^-1)(1 - a3 z^-1) / D, STF = b1 z^-2 / D.

At a3 = 1 the numerator is the double zero (1 - z^-1)^2 that second-order shaping needs.
The paper writes its equations with a common a0 that cancels. In the circuit it does
not cancel: a B3 ratio off 1 moves the second zero to z = a3 (Study of the reference
paper's loop, section The B3 ratio).

### Own m

The paper's m = (-1, 0) puts both poles on the unit circle at fs/6, not inside it as the
paper says (study, section Poles of the paper's m). The signal gain at DC is
STF(1) = -b1/(b (m1 + m2)), so the project keeps m1 + m2 = -1 and moves the poles with
the one number left, c = 2 + m1:

D = 1 - c z^-1 + c z^-2, m = (c - 2, 1 - c), pole radius sqrt(c).

D(1) = 1 for every c, so the in-band noise does not depend on c. We take c = 0.375,
m = (-1.625, 0.625), because it gives the least NTF peak among c in eighths (2.7446,
radius 0.612). The eighths keep m1 and m2 whole counts of an eighth of the unit
capacitor. The closure may still move c, because the B2 capacitors add up to (3 - 2c)
unit capacitors on the summing node.

As an example, with c = 0.375 and b = b1 = a3 = 1 the poles lie at 0.1875 +- 0.583j,
the NTF is -76.44 dB at the band edge, and white quantisation noise keeps -107.52 dB of
its power in the band (study, run G).

The behavioural loop runs these branches clock by clock with a 1-bit comparator. At
-6 dBFS the own m reads a median SQNR of 97.8 dB over 20 seeds, 5th percentile
89.6 dB, with the integrator swinging to 5.49 references and stepping by up to 3.21 at
b = 1 (study, section The floor, run J). Run O draws the seeds' records in another order
and reads 96.4 dB, within the scatter of a median of 20. The comparator then acts as a gain of about 0.62
rather than 1, which costs 4.2 dB against the equations. The median is under the tool's
floor of 100 dB and over the 97 dB of the budget's quantisation line. c = 0.125 reaches
101.0 dB, and the closure weighs that against its larger B2 capacitors.

### Ratios b1, b and a3

Each branch is a capacitor over the integrating capacitor Ci, so each has a ratio of its
own. b1 is the input capacitor over Ci, b the DAC capacitors' scale over Ci, and a3 the
B3 capacitor over Ci. b1 and b scale the input and the feedback together and so set the
integrator's swing. A single-bit quantizer sees only the sign of v, so a loop with
b < 1 behaves as one with b = 1 and input ratio b1/b, which keeps the signal gain at 1
when b1 = b. In the paper's realisation a3 must be built as 1 by B3 capacitors matched to
Ci, and order 2 keeps its in-band noise within 3 dB for a3 within about 1 % of 1. The
shared realisation has a3 = 1 by its structure, since each integrator keeps its own
memory.

A third-order loop of the same structure is written out in the study but not built. It
would need its B3 ratio within 2.2e-4 under 1 and 4.3e-5 over it.

## The realisation

The paper builds the loop with one integrator that sums all three branches in every
clock. B3 then samples v and gives the sample back after one and two clocks. We call
this the resampled realisation. It cannot meet rows 2, 4 and 5 together (design review,
F1). B3 puts two Ci on the summing node, so the feedback factor is 0.29 in the first-cut
network, and the OTA's noise reaches the input multiplied by the summing node's
capacitance over the input capacitor, about 19.6. A finite OTA gain leaks the one
integrator's memory, which moves the double zero off z = 1 onto the unit circle. Nor can
one sample of v serve both B3 taps, because giving its charge to the summing node empties
the capacitor (design review, F3), so B3's kT/C noise reaches the input unshaped.

We build the shared realisation instead. At a3 = 1 the loop is a double integration, so
its B3 content, the last change of v, can be kept as a state of its own. One OTA
integrates twice in each clock:

| Phase | The OTA integrates | On |
|---|---|---|
| A | e[n] = e[n-1] + b1 u[n-2] + b (m1 + m2) y[n-2] | C1 |
| B | v[n] = v[n-1] + g e[n] + g b m1 y[n-1] | C2 |

C1 floats and holds e while the OTA serves C2, and C2 holds v through phase A. C2's
input capacitor samples e at the end of phase A. B1 keeps the paper's two alternating
input sets for its z^-2, B2's taps come from the flip-flops' bits at z^-1 and z^-2, and
there are no B3 capacitors. Since v[n] - v[n-1] = g (e[n] + b m1 y[n-1]), the loop has
the paper's D, NTF and STF at a3 = 1 for any g > 0. The comparator sees only the sign of
v, and phase B's DAC capacitor is built g times so that g divides out. The comparator
has all of phase A to decide y[n-1]. Other splits of the m1 tap between the phases give
the same loop too, but put y[n-1] into phase A (Study of the reference paper's loop,
section Two realisations).

| Figure | Resampled, first cut | Shared, first cut |
|---|---|---|
| feedback factor, pair included, ss and 125 C | 0.290 | 0.788 in phase A, 0.746 in phase B |
| OTA noise to the input, sum(C_s)/Cin | 19.6 | 2.2 in phase A, phase B's shaped by the first integrator |
| zeros with a leak e on each integrator | on the unit circle at +-sqrt(e) | 1 - e1 and 1 - e2 on the real axis |
| median SQNR at 59.7 dB of OTA gain, -6 dBFS | 69.6 dB | 95.8 dB |

A finite gain therefore costs the shared loop nothing in the band, and it needs no
correlated double sampling. The comparison, its runs and the two attempts that the
paper's realisation makes at row 4 are in the study (section Two realisations).

## The integrator

This section holds for the resampled realisation. It is what that realisation would
need, and the shared realisation, which is built, does not need it.

A plain switched-capacitor integrator leaks with a finite OTA gain A. With all the
capacitance C_s that sits on the summing node during integration, its memory is 1 - e
with e = sum(C_s)/(Ci A), and the NTF numerator becomes 1 - (2 - e) z^-1 + z^-2. The two
zeros stay on the unit circle but move to the angles +-sqrt(e). For example, e = 1e-3
puts them at +-0.0316 rad, 5.03 kHz, outside the 1953 Hz band, and the NTF is then flat
at about e in the band. dipsit_ota gives 59.74 dB at its worst corner point after
extraction (datasheet, run C), and a probe loop with that leak reads about 68 dB of SNDR
(design review, S2). A plain integrator would need about 80 dB of gain at the worst
corner point, which the OTA's divider CMFB cannot give within row 6's area.

The integrator would therefore be correlated-double-sampled, after Temes and Enz,
"Circuit techniques for reducing the effects of op-amp imperfections" (Proc. IEEE,
1996). In the sampling phase a capacitor stores the OTA's input error, and in the
integrating phase that error is taken away. What is left is an error on the change of
the output, not on its level, and it acts like a B3 ratio error d of about
sum(C_s)/(Ci A). One zero stays at z = 1 and the other moves to 1 - d. With 19 unit
capacitors on the summing node against Ci = 8 units and the OTA's 59.7 dB, d is about
2.5e-3, which puts that zero near 400 Hz. CDS also high-passes the OTA's flicker noise
and offset by |1 - z^-1|, more than 38 dB down at the band edge, but it samples white
noise twice, 3 dB more.

If CDS did not fit rows 2, 5 and 6, the fallback would be an OTA of about 87 dB at its
worst point. Native nfet_03v3_nvt source followers isolate the
divider from the outputs (with a matched follower on vcm), gain boosting raises the
cascodes, and the whole OTA is chopped at fs/2, because its sinks and folding sources
give about half of its in-band flicker noise. Neither is built.

## The capacitor network

The modulator's capacitors are in design/dsm.sizes.tcl, which the closure writes for its
chosen point (section The closure). The chosen point V54 has one input set and a full
scale Vrefp - Vrefn of 0.75 V. Its unit is a 14 um square sky130_fd_pr__cap_mim_m3_1 of
0.40 pF at tt, 0.35 pF at ff and 0.45 pF at ss with the corners' capacitor settings.
Each half of the differential circuit holds:

| Capacitor | Units | Phase | Job |
|---|---|---|---|
| c1 | 16 | A | integrating capacitor of e |
| input | 2 | A and B | samples u in phase B and gives b1 (u[n-1] - y[n-2]) in phase A |
| c2 | 6 | B | integrating capacitor of v |
| sample | a plate of 12.105 um, 0.750 units | B | samples e in phase A, loading its output, and gives it in phase B |
| dac_b | a plate of 5.575 um, 0.164 units | B | B2's tap g b m1 y[n-1] |

So b1 = b = 1/8, g = 0.125 and C2 = 0.375 C1, with c = 0.251 from the drawn taps
(section Drawn capacitors). Each capacitor's switches are in section Switches.

The shared realisation's first cut, by hand, is kept as a test input
(tests/cases/dsm_sizes_first_cut.tcl) and in the sections below as the worked example:
c1 of 16 units, two alternating input sets and dac_a2 of 2 units each, c2 of 8, sample
of 2 and dac_b a plate of 10.14 um, with 16 um units at a full scale of 0.9 V. So
b1 = b = 1/8, g = 1/4 and C2 = C1/2. An error of 2 % in dac_b or in g costs nothing
within the scatter (study, section Two realisations). At -6 dBFS and 59.7 dB of OTA gain
the behavioural loop swings its e to 0.35 V and v to 0.17 V over seeds 1 to 20 (study,
run O). The OTA's gain falls as its outputs leave balance, and at 125 C it is well under
59.7 dB where e reaches 0.35 V, so the loop leaks more there than the behavioural loop
takes.

The paper's realisation at its first cut is kept in design/dsm.resampled.sizes.tcl as
the record of the first attempt at row 4: Ci of 8 units, one input unit, B2 in eighths
of the own m and two B3 sets of 8 units at a full scale of 0.6 V, 19.25 units on the
summing node beside Ci. Its B2 taps are drawn as below, dac_1 as one unit and a plate
of 12.615 um, and dac_2 as that plate alone.

### Drawn capacitors

At the first cut the loop asks for dac_b = g b |m1| C2 = 0.40625 units, which no count
of units gives.
Rounded to one unit the loop's median falls by about 3 dB (design review, V3). The tool
therefore draws every capacitor as whole units and what is left of a unit as one square
plate of its own. The plate's side is the one on the kit's 5 nm grid whose capacitance
at the nominal setting comes nearest to the rest, by the kit's own equation of area and
perimeter. The kit's generator draws 2 to 30 um, so a rest under about 0.018 of a 16 um
unit cannot be drawn and is refused, naming its capacitor. The sizes file holds each
capacitor as its count of units, its plate's w and l, or both.

A small plate has more edge for its area than the unit, so its ratio to the unit moves
with the kit's capacitor setting. The tool values it at each setting and rebuilds the
loop from the drawn values, m1 = -dac_b C1/(dac_a2 sample) with the sum of m at -1, and
c = 2 + m1. Each corner point takes the loop of its setting (run AA):

| Setting, corners | dac_b, units | m1 | c | Poles' radius | Median SQNR, 59.7 dB |
|---|---|---|---|---|---|
| nominal, tt, sf, fs | 0.40631 | -1.62524 | 0.37476 | 0.61218 | 96.4 dB |
| high, ss | 0.40840 | -1.63360 | 0.36640 | 0.60531 | 97.0 dB |
| low, ff | 0.40321 | -1.61283 | 0.38717 | 0.62223 | 96.8 dB |

The three medians lie within the scatter of one another. The own m's c of 0.375 reads
96.6 dB in the same loop (run V).

### The one-set variant and its common mode

The variant V keeps one input capacitor per half. It samples u in phase B, and in phase
A its input plate goes to the reference of y[n-2], so it gives Cin (u[n-1] - Vref y[n-2])
and is phase A's DAC tap too. D and the NTF are the two-set loop's, the STF is z^-1 in
place of z^-2, and b1 = b is fixed by the shared capacitor (study, section The one-set
variant). The closure searches such points as its family V with their own loop, one
input set fewer in the kT/C line and one Cin less on phase A's summing node, and its
chosen point is one of them (section The choice).

The variant needs the input's common mode u_cm equal to the reference's vref_cm.
Otherwise each phase A puts Cin (vref_cm - u_cm) on each summing node, as the capacitor
was charged at u_cm and is emptied at vref_cm. This charge is common to both halves, so
the bit does not see it, but the pair's input common mode does. With C1 floating between
its phases and the OTA's inputs reset to vcmi in the non-overlap, the summing nodes
settle to vcmi + Cin/(Cin + Cgate) (vref_cm - u_cm), and each clock takes away
Cin + Cgate over C1 + Cin + Cgate of what is left. At the chosen point V54 (Cin of 2
units, 0.80 pF at tt, C1 of 16 units) with the template pair's 0.26 pF of gate at its
27.4 uA tail (run AH's template at tt and 27 C), 10 mV of difference is 8.0 fC a clock,
and the pair's common mode settles 7.6 mV off vcmi with a time constant of about 7.1
clocks.
The sizes file names the one common mode, 0.6 V, that the benches apply to the input
and the reference.

## Settling of the integrating phases

A switched-capacitor integrator does not settle linearly. When the charge is dumped the
OTA sees beta times the output's error at its input, and above a threshold it gives all
the current it can and slews. `dipsit settle` models each integrating phase in this way:

1. The phase's network gives the feedback factor beta = Ci / (Ci + Cs), the effective
   load C_L + Ci Cs / (Ci + Cs) and the feedthrough. Ci is the phase's integrating
   capacitor and Cs every capacitance on its summing node, the pair's gate included.
   C_L is 2 pF on the output of the integrator that the phase serves, what the phase's
   output samples (C2's input capacitor in phase A) and the OTA's own output
   capacitance. The step first moves the output through Ci the wrong way, so the error
   starts at the step plus that jump.
2. The step is the phase's largest move from where its output starts. The OTA's input
   and output are shorted to their common modes in the non-overlap, so the OTA's own
   output capacitance and the capacitor that the phase samples onto start at the common
   mode. They share charge with the integrator's output node, which starts a share of
   its last level away from it. The model takes the loop's largest change plus that
   share of the largest swing, a bound. The same without the short, the OTA's output
   starting from the other integrator's level, is printed beside it.
3. The OTA's output current follows its input by a tanh of the pair, with the slope gm
   to the output, clipped at the slew current. It reaches the output through the OTA's
   second pole.
4. The error is integrated in 2000 Runge-Kutta steps over the 200 ns of row 2, or more
   where the second pole's time constant would get fewer than two steps. The slew time
   ends where the OTA's input falls to the slew current over gm.

The worst phase at each point is the one with the larger error, and the worst point is
picked from those by row 2's limit.

The switches of the phase's network enter the model in two ways. The integrating
capacitor's two switches sit in the feedback path, so the summing node sees the output
late by their resistance times Ci in series with the rest of the summing node. The
model adds that time constant to the second pole's, as two short lags in a loop act to
first order as one of their summed time constants. Against the exact network of one
switch in series with Ci, 2 ns of lag into 2.3 pF with 0.6 pF in series reads 9 % under
the exact error at 200 ns, where half or twice the lag would read 41 % over or 76 %
under (test settling-2.8). A capacitor that delivers the step lets its charge in through
its own two switches, so the pair sees beta times the error less the part of the step
not yet delivered, which decays with those switches' resistance times the capacitor.
The slowest delivering capacitor of the phase sets that time constant. The switches'
junctions and gates count in Cs and C_L, and so in beta, the load and the noise gain.
`dipsit settle` takes the switches from the sizes file, and a sizes file without them
gives ideal switches, which the printout says.

For the folded cascode the slew current is not the tail current. Fully steered, one
side's folding node collapses and that side can pass only its folding current I_P, so
the rest of the tail, I_tail - I_P, flows through the other side and takes that much
from its cascode. The differential current is then 2 I_P - I_tail, 8.8 uA at tt by the
operating point. A probe with the input overdriven by 0.4 V reads 10.2 uA (run L), and
the model takes the probe's value.

The model's numbers for dipsit_ota come from one ngspice run a corner point. The
operating point gives the currents, and the overdriven probe the slew current. An AC
sweep from 100 kHz to 1 GHz reads the OTA's open-loop transfer with 2 pF on each
output, its output admittance and its input admittance. The transfer times the output
admittance is the transconductance into a shorted output, 5 % under the pair's gm at tt
because the folding node's conductances take part of the signal. Its phase is the
OTA's excess phase. The model reads each phase at its own crossover, beta gm over the
load, and takes there the input's and the output's capacitance and the second pole
whose lag equals that phase. The pair's input capacitance read in this way is about
10 % over its cgg, as its gate-drain capacitance sees the folding node move.

The second pole of dipsit_ota is not the folding node's alone. At 1.4 uA of bias and tt,
27 C the folding node's capacitance over the cascode's gm + gmbs is 1.37 ns. The
cascode's drain current lags its source by its transcapacitance, 0.64 ns, and the pair's
drain current lags its gate in the same way, 0.35 ns. Together they make 2.37 ns, a pole
at 67 MHz, where the transconductance's phase gives 66 MHz. The admittance of the
folding node at 1 MHz is printed as a figure only. It holds the output's load reflected
through the cascode and reads 13 MHz there.

As an example, at ss and 125 C today's OTA has 116 uS to its output and a second pole at
46 MHz. In phase A of the shared first cut its time constant is 64 ns, but the step of
0.334 V with a jump of 127 % through the large C1 slews for 380 ns at 10.1 uA into
5.85 pF, so the step is still 125 % off at 200 ns, where ngspice reads 108 %. Phase B
is 2.9 % off, 2.6 % in ngspice. Phase A is the worse at every one of the fifteen points
(run W of the design review). The paper's first-cut network, beta 0.29 and a time
constant of 178 ns, is 42.5 % off there, 42.0 % in ngspice. Row 2 asks at most 0.1 %. The OTA as it stands slews too
slowly, and the OTA sizing from the tables is to settle that with the closure's current.

### The model near row 2's limit

A probe holds the model to ngspice where row 2 decides, at errors near 0.1 %. It takes
the first cut's network at a 6 um unit, so that today's OTA settles near the limit
at 1 to 2 uA of bias, at tt and 27 C (design/probe.tcl). `make probe` runs the model
and the ngspice step at four biases, searches each phase's least bias for 0.1 % in both
and writes the figures to design/probe.figures.tcl, from which the closure takes its
tolerance on row 5. Run U of the design review gives:

| Bias | Phase A, model | Phase A, ngspice | Phase B, model | Phase B, ngspice |
|---|---|---|---|---|
| 1.0 uA | 0.595 % | 0.565 % | 0.244 % | 0.243 % |
| 1.2 uA | 0.187 % | 0.184 % | 0.091 % | 0.090 % |
| 1.4 uA | 0.064 % | 0.065 % | 0.036 % | 0.035 % |
| 1.7 uA | 0.014 % | 0.014 % | 0.0098 % | 0.0096 % |

Both searches find 1.317 uA for phase A and 1.184 uA for phase B, to the search's
0.5 %. The tests hold the model within a factor of 1.5 of these errors and its least
bias within 10 %, and they rerun the bench at 1.4 uA against the committed figures.

The probe also runs each phase with its four switches in series, in transistors in
ngspice and by the switch table in the model, at sf and -40 C and at ss, -40 C and
1.14 V, where the switches are weakest. Each phase's network there has one input set's
proportions, C1 of 0.9 pF and Cin of 0.3 pF, so that the stepped plate moves within
0.15 V of vcmi as a reference plate does, and its switches take the closure's rule in
the bootstrapped set. In ngspice each bootstrapped gate is held its ratio of VDD over
its node by a source, as its boost capacitor holds it in the block. Run AI gives:

| Corner point | Phase | Least bias, model | Least bias, ngspice | Model |
|---|---|---|---|---|
| sf, -40 C | A | 1.088 uA | 1.102 uA | -1.3 % |
| sf, -40 C | B | 1.112 uA | 1.107 uA | +0.4 % |
| ss, -40 C | A | 1.112 uA | 1.137 uA | -2.2 % |
| ss, -40 C | B | 1.142 uA | 1.152 uA | -0.9 % |

At ss and -40 C the model's error in phase A falls from 0.90 to 0.80 of ngspice's as
the bias rises from 1.0 to 1.4 uA, so it reads a little short where the error is far
under the limit, and the least bias, where row 2 decides, agrees within 2.2 %.

Two things had kept the model from this. Its second pole was the folding node's
admittance, which rises with the output's load and made the model worse as the
current rose (design review, M1). The step bench's MIM unit, which only reads the
unit's value, had a floating plate, so ngspice found no operating point, fell back on
a transient one and left the summing nodes 0.17 to 0.29 V under their common mode. The
pair's tail then sat in triode, so the bench's OTA was not the one whose figures the
model took (design review, M2). The plate is now held, and a run whose log shows a
transient operating point fails.

## The closure

`dipsit closure` (`make closure`) sizes the modulator, its OTA and the current beside the
OTA before any of them is built. It searches two families of the shared realisation
from one base, the first cut: S with the paper's two alternating input sets, and V with
one input set (section The one-set variant and its common mode). The paper's
realisation is run at four points as a record. Each design point is run at the fifteen
corner points from the committed tables. Its capacitors are drawn as in section Drawn
capacitors, and each corner point takes the network and the loop rebuilt at its
capacitor setting.

For a design point the closure does the following at every corner point:

1. It builds the OTA that the point would have. The pair, the folding sources and the
   sinks each take the gm/ID and L that the point sets, and the cascodes sit at the
   gm/ID of the device under them. Each role keeps the current density that gives its
   gm/ID at tt and 27 C, so its gm/ID at every other point comes from the tables, and
   its width follows its current. A role's gate area therefore moves with its L. The
   pair's gate capacitance, gm/(2 pi fT), sits on the summing node, in the feedback
   factor and in the noise gain. The second pole is the sum of the three delays of
   section Settling of the integrating phases, from one ngspice operating point of a
   pair device, a folding source and a cascode at their densities, one deck a corner
   with its three temperatures.
2. It sizes every switch of the network at its worst corner point (section Switches)
   and puts each switch's on-resistance, junctions and gate into its phase's network.
3. It finds the least tail current at which each phase meets row 2 at every corner
   point, by the settling model with the loop's largest steps, and takes the larger.
   The search bisects the current, which holds only while each error falls as the
   current rises. A point and phase whose error rises between two currents tried, to
   a tenth of the limit or more, is refused and named.
4. It sums the budget's four lines (section Noise and gain budget). Thermal is kT/C and
   the OTA's white noise, flicker comes from each device of its OTA at its area,
   quantisation from the behavioural loop at 59.7 dB of OTA gain, and settling is the
   error left at the end of a 475 ns phase, counted as white noise.
5. It sizes the overhead lines below, adds up the block's current and estimates the
   area: the MIM array of both halves, today's dipsit_ota, the growth of the OTA's core
   devices over today's, each taken as W (L + 1 um), the switches with their boost
   capacitors, and today's dipsit_ota again for the comparator, the flip-flops and the
   wiring.

A point meets row 4 when its SNDR by budget is 85 dB or more at the worst corner point
of row 4, about two of one record's 2.7 dB scatters over the limit (section How SNDR is
measured). It meets row 5 only with each phase's tail raised by the settling model's
tolerance (section The tolerance on row 5).

### Overhead lines

Each line is a short formula at its worst corner point, and the report prints its
terms. At the chosen point V54 (run AH of the design review) they read:

| Line | How it is sized | Current |
|---|---|---|
| bias branches | three diodes at the kit's least width, 0.42 um: one at the folding sources' density for their gate, and one for each cascode's gate at the table's longest L, 4 um, whose VGS is the cascode's plus the VDSsat, 2/(gm/ID), of the device under it | 1.54 uA at ss and -40 C |
| ibias | a diode at the tail's density and the kit's least width | 0.39 uA |
| CMFB amplifier | the CM loop below | 2.21 uA at ss and 125 C |
| divider | no current at balance, its shunts and body counted in the output's capacitance | 0 |
| switched nodes | C V fs of each switch's gates with its driver and, for a bootstrapped switch, the charge its boost capacitor takes back (section Switches), and of 56 logic nodes, each two of the kit's least inverters | 0.74 uA at ff and -40 C |
| sum | | 4.88 uA |

The bias branches are small because their noise and their errors are common to both
halves. Mismatch of a small diode against its mirror moves each mirrored current by a
few per cent, which the OTA sizing checks over its mismatch samples.

The CMFB amplifier is a five-transistor amplifier. Its pair senses the divider's tap
against vcm and its output drives the gate of the controlled sinks, held by a diode at
the sinks' density. The pair runs at that density too, with a tail of four times the
diode's current, so the gain from the tap to the gate is two and the amplifier draws
five times the diode's current. Only a share of each sink need be controlled. The rest
mirrors the bias. The CM loop is an integrator at the output's CM load, the gate's pole,
and the divider's doublet in its path back. Each resistor's shunt gives the doublet's
zero, and the tap's capacitance, the resistors' body and the pair's gate, its pole. The closure
takes the least and largest CM load over every corner point and phase, row 2's network
with its 2 pF, and the divider at the highest sheet resistance. It puts the gate's pole
at twice the one-pole crossover at the least load, or a quarter more at a time until the
phase margin there is 60 degrees or more. The crossover at the largest load is the least
at which a CM step at either load leaves no more than 1 % at the end of the 475 ns
phase, by the closed loop's modes, and the shunt is the one of a list from none up to
half the output's capacitance that asks the least current. The controlled share and the
diode's current then follow from the sinks' gm and their gate at each corner point. At
V54 the loop over 2.81 to 3.71 pF crosses at 3.65 MHz with 64.6 degrees of margin,
0.72 of the sinks are controlled, and the diode carries 0.44 uA to put the sinks' gate
of 63 fF at 12.9 MHz.

A step at the outputs reaches the tap at once only as the shunt over the shunt and half
the tap's capacitance. The loop holds the tap, so the outputs are left off by the tap's
capacitance over twice the shunt, and that part decays with the resistor times the
shunt. A shunt that is small against the tap's capacitance or a resistor that is long
leaves that slow part past the phase. The divider is therefore the shortest resistor
whose least resistance lets the pair's least gm reach twice row 1's gain on it alone, so
that on its own it leaves the gain 6 dB over row 1: two res_xhigh_po_0p35 of 721 um, 4.52 to 6.12 Mohm,
with shunts of 17.1 fF. The kit's model puts half of each resistor's body at each end,
13.4 fF on each output.

### Switches

Every switched node of the block sits between vrefn and vrefp, 0.225 and 0.975 V at a
full scale of 0.75 V, and most sit near the middle: the summing nodes at the OTA's input
common mode, 0.75 V in the benches, and the outputs within half their swing of VDD/2.
There an lvt transmission gate is weak at the cold corners. A 5 um gate passing 0.6 V
reads 7.65 kohm at tt and 27 C, 25.5 kohm at sf and -40 C and 194.5 kohm at ss and
-40 C and 1.14 V (design review, K2). The closure therefore sizes each switch of the
drawn network, by capacitor and plate, with the OTA's input and output shorts.

| Style | Devices | Gate when on |
|---|---|---|
| nfet, pfet | one device with its driver | VDD or vss |
| tgate | an nfet and a pfet of one width, with a driver and the complement's inverter | both |
| boot | a bootstrapped nfet: a boost capacitor charged to VDD between phases and put across gate and node when on, five least devices and the clock's inverter | the node plus the ratio times VDD |
| boot_tgate | a boot with a pfet of the same width beside it | both |
| rail | an nfet on a line of switches that are on together, driven by one level shifter from a boosted rail | the rail, VDD + cm less its droop |
| rail_tgate | a rail switch with a pfet beside it | both |

Each switch takes the least width whose on-resistance at its worst corner point, times
the capacitor it serves, is 1 ns or less. That is a 200th of row 2's 200 ns window, so
the two switches in series with a capacitor add a few per cent to the loop's time
constant, and a wider switch would cost drive for little. A switch that samples or
precharges while the OTA serves the other integrator only has to settle alone within
its 475 ns phase and takes 20 ns. The width is a rule, not a search axis: a switch's
time constant is set by its own capacitor, and an axis would multiply the search's
points for a choice that the rule already makes at its least current. The worst
on-resistance is the greatest over the node's range of voltages at the fifteen corner
points, from the switch table. A style whose width by the rule would pass 50 um cannot
pass that node, as so wide a gate couples its swing into the summing node by tens of
millivolts.

Every terminal pair of every device stays within 1.95 V, the 1.8 V devices' rating
(SkyWater PDK documentation, device details of the 1.8 V FETs). A bootstrapped gate and
its boost capacitor's top reach the node's highest voltage plus the ratio times VDD, so
the ratio is the largest of 0.9, 0.85 and down to 0.6 that keeps 1.95 V at 1.26 V. The
boost capacitor holds the ratio at the kit's low MIM setting and reads 1.30 times as much
at the high one, so the highest ratio is checked too. At vrefp, 0.975 V, that leaves
0.7. A switch that no style passes within its rating is refused, naming it and the
corner point.

Of the styles that pass, each switch takes the one of least current. Its current is
C V fs of its gates with a driver of a quarter of them, and for a bootstrapped switch the
charge that its boost capacitor takes back each clock, ratio times the gate's and its
junctions', with the boost devices' gates. These currents sum into the switched-node
line, and the devices and boost capacitors into the area.

The closure has two sets of styles, bootstrapped (nfet, pfet, tgate, boot, boot_tgate)
and rail (nfet, pfet, rail, rail_tgate). The search sizes each point's switches in the
set of least current. At the chosen point it evaluates the point with each set and
draws the one that meets the most of rows 2, 4, 5 and 6; of those, one whose record
keeps 30 minutes wins by its current, and where none does the set of fewer devices wins,
as the record's cost is then the harder limit (section Record cost). The rail's level
shifters and its pump are sized from the record probe of the rail: a line takes 31.7 fC
from the rail each clock beside its gates' own charge, its shifter's three off pfets leak
from the rail, and the pump's flying capacitors hold 4.2 pF each and its reservoir 22 pF
for each pC of charge a clock and of the largest line's, for a droop of 0.2 V.

At V54 (run AH) the rail set is refused. Its gate, 1.54 V at ss and -40 C, leaves c1's
switch on the summing node at 0.75 V needing 165 um. The bootstrapped set is drawn:

| Switch, one half | Style | W | Worst on-resistance |
|---|---|---|---|
| c1.sum, c1.out | boot, ratio 0.9 | 20.75 um, 20.50 um | 138 ohm at ss and 125 C |
| input.refp | boot, ratio 0.7 | 23.56 um | 1105 ohm at ss and -40 C |
| input.refn | nfet | 3.20 um | 1102 ohm at ss and 125 C |
| input.sample | boot, ratio 0.65, alone | 5.67 um | 22.1 kohm at ss and -40 C |
| input.bottom | boot, alone | 0.42 um | 6824 ohm at ss and 125 C |
| input.sum | boot | 2.60 um | 1102 ohm at ss and 125 C |
| c2.sum, c2.out | boot | 7.78 um, 7.69 um | 368 ohm at ss and 125 C |
| sample.track, sample.bottom, sample.common, sample.sum | boot | 0.94 to 0.98 um | 2914 to 2924 ohm at ss and 125 C |
| dac_b.refp | pfet | 1.01 um | 15.1 kohm at sf and -40 C |
| dac_b.refn | nfet | 0.42 um | 8395 ohm at ss and 125 C |
| dac_b.common | boot, alone | 0.42 um | 6571 ohm at ss and 125 C |
| dac_b.bottom | pfet, alone | 0.42 um | 292 kohm at sf and -40 C |
| dac_b.sum | boot | 0.42 um | 6824 ohm at ss and 125 C |
| short.input, short.output | boot | 2.60 um, 1.76 um | 1102 and 1556 ohm at ss and 125 C |

Both halves hold 40 switch devices, 160 boost devices with 32 boost capacitors and 80
driver devices, 2352 um2. The switches take 0.52 uA at their worst point, ff and -40 C.
In phase A c1's switches lag 0.28 ns and the slowest delivery takes 1.99 ns, and the
switches put 31.1 fF on the summing node and 47.2 fF on the output; in phase B 0.40 ns,
1.98 ns, 16.3 fF and 47.2 fF. At V54 the tail that row 2 needs is 27.42 uA in phase A
with the switches or without, and phase B's rises from 11.92 to 12.11 uA (run AL). At
run AD's V59 phase A's falls from 30.41 to 30.25 uA, as the lag of c1's switches speeds
the settling a little, as a second pole well above the crossover does, and phase B's
rises from 13.50 to 13.71 uA.

### The tolerance on row 5

The settling model is held to ngspice at the probe of section The model near row 2's
limit, where both find the same least bias to the search's 0.5 %, and within 2.2 % with
the switches (design/probe.figures.tcl). Row 5 counts each phase's tail raised by the
model's worst current error there, and by no less than 10 %, so by 10 % today. The OTA sizing then holds its ngspice tails within
that tolerance.

### The search

Each family starts from the least raised current that meets rows 2, 4 and 6 among its
base, the base's single changes of the full scale, the unit, Cin, C1 over Cin, g, C2
over C1, c and the folding current, one value down and up, and its seed, the least
point of the run before (run AD's S59 and V59). The seed keeps a rerun from losing a
point that the bounded search has reached before. Where none meets those rows, it first
walks along the change that gains the most SNDR per uA until row 4 holds, then, where
row 6 still fails, along the change that saves the most area per dB of SNDR, each time
going on with the next change where one ends. From the start it tries each axis down
and up in turn, the capacitor axes, the folding current, and the pair's, the folding
sources' and the sinks' gm/ID and L, and moves to any change that lowers the raised
current while rows 2, 4 and 6 hold, until a whole round moves nowhere. Each family
evaluates at most 60 design points and the report says when it stops there. The loops
of the next four candidates run side by side ahead of them, which changes the time and
not the result.

Run AH gives:

| Family | Start | Least raised current | SNDR by budget, worst point | Rows met |
|---|---|---|---|---|
| S, two input sets | S16, the seed, 77.1 uA | 70.3 uA at S55 | 85.3 dB | 2, 4, 6 |
| V, one input set | V16, the seed, 56.4 uA | 50.1 uA at V54 | 85.7 dB, fs and 125 C | 2, 4, 5, 6 |
| the paper's, best point P0 | | 196.4 uA | 65.1 dB | 2 |

Both searches stop at their count of 60 points, and both start at their seeds. The S
base, at FS 0.9 V, reaches 84.4 dB and 54278 um2. The paper's
points P1 to P3 are refused, as no style passes their outputs' wider swing within
50 um at 1 ns.

### The choice

The two-set family comes first, as it keeps the paper's input branch, B1 = z^-2 u on
the alternating sets PS1_x and PS2_x (section Switches, capacitors and phases). V is
chosen only if no S point meets rows 2, 4, 5 and 6. In run AH no S point of the 60
meets row 5, the least at 70.3 uA, so V54 is chosen. It keeps the loop's D and NTF, and
its input reaches the loop one clock earlier, b1 (u[n-1] - y[n-2]) on the one input set
(study, section The one-set variant). The equations keep B1 = z^-n u for either delay
(`dipsit ntf --sets`), and the phase bench still generates and checks the PS phases, so
that the two-set network can be built again. V54 is FS 0.75 V, a 14 um unit, Cin 2
units, C1 8 Cin, C2 0.375 C1, g 0.125, c 0.25 and a folding current of 0.75 of the tail,
with the pair at gm/ID 22 and L 1 um, the folding sources at 14 and 4 um and the sinks
at 14 and 1.5 um, and the switches of section Switches. It meets row 2 at 0.0947 % at ss
and 125 C, row 4 at 85.7 dB by budget at fs and 125 C, row 5 at 46.0 uA at the model's
tail and 50.1 uA raised, and row 6 at 42477 um2. Row 5 stays listed until it is measured
after extraction.

For the OTA sizing the closure sets these targets at the chosen point, in
design/dsm.sizes.tcl beside its capacitors and switches:

| Target | Value |
|---|---|
| DC gain | 50 dB, the least gain tried at which row 4 still holds by budget |
| white noise at the input | 16.3 nV/rtHz |
| flicker noise at the input, bins 2 to 8 | 3.70 uV rms, the template's with the areas below |
| pair gm | 249 uS for phase A, 110 uS for phase B |
| tail current | 27.4 uA by the model, at most 30.2 uA in ngspice |
| slew current | 13.7 uA |
| output capacitance | 0.31 pF, the divider's shunts and body included |

| Role, one side | gm/ID | L | W | Gate area | Current |
|---|---|---|---|---|---|
| pair | 22 | 1 um | 52.5 um | 52.4 um2 | 13.7 uA |
| folding source | 14 | 4 um | 447.9 um | 1792 um2 | 20.6 uA |
| p cascode | 13.9 | 2 um | 58.4 um | 116.9 um2 | 6.9 uA |
| sink | 14 | 1.5 um | 5.3 um | 8.0 um2 | 6.9 uA |

The flicker target is the line the point is closed with, so the sizing meets it with
these areas and the pair's gate already counted in beta and the noise gain. The
stretch rows closure_white and closure_flicker of signoff/dipsit.toml keep run V's
13.1 nV/rtHz and 1.63 uV, which are tighter, since a limit is not eased.

design/dsm.report.md holds both searches, the paper's points, the chosen point at every
corner point, its overhead lines, its switches and its targets. `make check-closure`,
which CI runs, writes them afresh and compares. The closure took 3.5 minutes on
eight cores and 6.7 on two (run AH).

## Cells

### dipsit_ota

dipsit_ota is a fully differential folded cascode after the paper's Fig. 4. The NMOS lvt
input pair folds into PMOS sources with PMOS cascodes above and NMOS cascodes and sinks
N1/N2 below. The output common mode is sensed by a high-resistance xhigh_po divider
across the outputs, shunted by MIM capacitors for the CM loop's stability. The loop is
stable only with the least output load that the datasheet gives (Dipsit datasheet,
section Ports).

The paper compares the divider's tap with the target in a PMOS pair. At ss, -40 C and
1.14 V a single common mode cannot serve an NMOS input pair and a PMOS CMFB pair. The
input pair needs 0.59 V or more and the PMOS pair 0.41 V or less (design review, R3). So
the input common mode vcmi comes from the modulator's switches and is apart from the
output target vcm, and an NMOS pair compares the tap with vcm. Replicas of the folding
and tail currents set N1/N2's nominal current, so the CMFB corrects only what is left.

The divider sets the gain as much as the cascodes do. At ff and 125 C a divider half
of about 15 Mohm sits beside an output resistance of the same size, so the divider is
sized at its lowest sheet resistance, which it has there (design review, R11).

| Port | Function |
|---|---|
| inp, inn | differential input; its common mode comes from outside |
| outp, outn | differential output |
| vcm | output common-mode target |
| ibias | bias current in, 1 uA, mirrored into every branch |
| vdd, vss | supply and ground |

The sizes are a first cut by hand, given in the report "dipsit_ota: first-cut sizing by
hand", and the figures are in the datasheet. The tool is to resize the OTA from the
tables once the closure has set its gain and noise targets.

### dipsit_comp and dipsit_dff

The quantizer is a latched comparator, StrongARM or double tail, followed by an SR
latch that holds the bit through the next phases. Its offset and hysteresis are
attenuated by the loop's gain ahead of it, so it needs speed and low kickback more than
precision. Two transistor-level flip-flops in a row give the bit at z^-1 and z^-2. Each
B2 tap then has one capacitor of its own. Alternating sets of capacitors would fold
noise from fs/2 into the band when they mismatch, and 0.1 % between sets alone gives an
SNR of 74.4 dB (design review, R7).

### Switches, capacitors and phases

Each switch is chosen for its node from the switch table, by the closure (section
Switches). An NMOS switch passes the low nodes and a PMOS switch those near VDD. Near
the middle of the supply a bootstrapped gate is needed, since lvt switches there are
nearly off at the cold corners. For example, an nfet switch passing 0.6 V at ss and
-40 C has 2.82e7 ohm um of on-resistance, and a bootstrapped nfet at a ratio of 0.8
3530 ohm um (device tables, section Switches and the resistor). The worst on-resistance
over the fifteen points goes into the settling model. Sampling is bottom-plate, with
early phases, and each switch names the line that drives it.

All capacitors are sky130_fd_pr__cap_mim_m3_1 units of one size, with ratios set by unit
counts. The shared realisation has no B3 capacitors, and both integrators keep their
memory whatever their ratios, so the loop keeps its floor with a sigma of 1 % on every
capacitor (study, section Two realisations). The input sets and C1 are drawn in a common
centroid, since their ratio sets the signal gain. Had B2's m2 tap alternating sets, as in
the paper's section III, 0.1 % between them would fold the bit's noise from fs/2 and cost
about 12 dB (study, section Alternating sets in the paper's scheme).

The phases follow the paper's section III. P1 and P2 are the non-overlapping clocks, and
in the shared realisation they are its phases A and B, the OTA serving C1 and then C2.
PS1_1 with PS2_1 and PS1_2 with PS2_2 form the odd and even sets that make B1's second
delay. The chosen one-set point does not use them (section The choice), and the phase
bench still makes and checks them. In the non-overlap between the phases the OTA's inputs and outputs are shorted to
their common modes, so that neither phase starts from the other's charge. A counter in the bench (XSPICE digital models with
dac_bridge outputs at the corner's VDD) makes them with their early versions. The
signed-off block receives the phases at its pins and holds only transistors, MIM
capacitors and poly resistors.

### dipsit_dsm

The modulator block joins the OTA, the comparator, the flip-flops, the switches and the
capacitors of the second-order loop with the own m, in the shared realisation. Its planned ports:

| Port | Function |
|---|---|
| inp, inn | signal input |
| vrefp, vrefn | feedback reference; their difference is full scale |
| vcmi | input common mode |
| vcm | the OTA's output common-mode target |
| phase inputs | P1, P2, their early versions, PS1_1, PS2_1, PS1_2, PS2_2 |
| ibias | bias current, counted in row 5 |
| y, yb | the bit and its complement |
| vdd, vss | supply and ground |

Its current, its area and its cells' targets come from the closure (section The closure).
The comparator's mean current is small, about 0.24 uA for four nodes of 50 fF switched
to 1.2 V at 1 MHz.

### Record cost

A sign-off SNDR record is 4096 clocks after a warm-up at each of five corners, side by
side. To fit CI's 60 minutes on eight cores, one record may take at most 30 minutes on
one core at its slowest corner, and 15 minutes is the aim, so that two cores fit too.
doc/probes/record_cost.tcl measures what the schematic loop costs before the block is
drawn: the one-set loop of a sizes file with the first-cut dipsit_ota, its switches in
transistors and the kit's MIM capacitors, an ideal comparator and ideal delays, 64 clocks
at tt and 27 C on one thread. It prints the devices by part, the CPU seconds and
accepted time points a clock, and a 4096-clock record's minutes, and checks that the
bits follow the behavioural loop and that no state sits at a rail.

| Run | Switches | Devices | CPU a clock | Points a clock | 4096 clocks |
|---|---|---|---|---|---|
| AJ | V54's as drawn: 32 bootstrapped, 4 nfet, 4 pfet, with their drivers | 462 | 1.539 s | 498.6 | 105 minutes |
| AK | 32 on a boosted rail of 5 lines, with a stacked pump | 193 | 0.546 s | 448.8 | 37 minutes |

Device evaluation takes about three quarters of the CPU, and about 400 of the 500
points a clock fall within 20 ns of the clock's edges, so tolerances alone do not bring
the cost down. The rail halves the devices and the cost. In run AK the rail sags from
1.80 to 1.61 to 1.70 V, its pump draws 0.29 uA from VDD and 0.28 uA from cm, and the
bits follow the behavioural loop over all 64 clocks. Its least level shifter (run AM)
takes 60 fC from the rail a clock on 16 um of gates, whose own charge is 28 fC, and
leaks 1.19 pC a clock at ff and 125 C. Its gate, VDD + cm less the droop, is too low at
ss and -40 C for the summing nodes at 0.75 V, so the closure refuses the rail set at
V54 and draws the bootstrapped one, and a record of the drawn block breaks the budget by
the switches' devices alone. The levers are the summing nodes' common mode, which a
lower vcmi would let the rail pass, the shifter's leakage, and fewer devices a
bootstrapped switch; the comparator and the flip-flops, not drawn yet, add to every
figure above.

### dipsit_ptat

Subthreshold lvt pairs at a width ratio N give n kT/q ln N, biased from a current
source that may be a native nfet_03v3_nvt. A Monte Carlo of 200 samples with fixed
seeds 1 to 200 gives the spread of the output. The trim range covers six sigmas of it
and the 4-bit trim steps it in fifteen equal steps. After trim, one calibration point at
27 C removes what is left of the offset.

## How the tool sizes the readout

`dipsit` runs the steps below in order. Each reads what the steps before it committed,
and nothing a later step makes flows back into an earlier one.

1. Device tables. ngspice sweeps nfet_01v8_lvt and pfet_01v8_lvt at each process corner,
   at three temperatures and three body biases, and stores ID/W, gm/ID, gds/ID, fT and
   Vth, a switch table and the sheet resistance of xhigh_po (device tables). Every size
   is refused outside the kit's model bins, compared as whole counts of 5 nm. The switch
   table holds the on-resistance times W over the pass voltage of an nfet and a pfet
   switch and of a bootstrapped nfet, whose gate sits at the pass voltage plus a share of
   VDD. That share, the drive, runs from 0.6 to 1.6, so that it also holds an nfet whose
   gate sits on a boosted rail over its lowest pass voltages. The table also holds the
   capacitance per um of W that an on nfet or pfet switch puts on the nodes it joins.
2. Modulator equations. `dipsit ntf` derives D, NTF and STF, finds the poles and picks
   the own m (study).
3. Behavioural loop. `dipsit dsm` runs the loop's difference equations capacitor by
   capacitor with a 1-bit quantizer and clipping at the OTA's swing, in either
   realisation. It solves each phase's charge with the OTA's finite gain and the
   capacitance of its input node, which the shared realisation carries from one phase
   into the next unless it is shorted. It gives the SQNR, each state's swing and the
   largest steps, and sweeps the SQNR against capacitor mismatch, the B3 ratio or an
   error of g, the input level and c, with two input sets or one (study).
4. Closure. A bounded search of each family of design points, each at the fifteen
   corner points, with the full scale, the ratios, the capacitors as drawn and their
   area, the OTA's roles, the feedback factor, gm and current for row 2, the overhead
   lines, thermal and flicker noise, the finite-gain error, the SNDR by budget, and
   which of rows 2, 4, 5 and 6 the point meets. It sets the targets of the OTA and of
   the cells beside it (section The closure).
5. OTA sizing. The tool takes gm/ID and L per role from the tables and the current from
   the settling model at the worst corner point. It finds the widths at each of the
   fifteen points and keeps the largest. Every device's VDS is checked against its VDSsat at each point. The tool
   predicts gain (with the divider at that point's sheet resistance), GBW and input
   noise for rows 7 to 9. Not built yet.
6. Settling. The model follows each integrating phase as built, in its own network.
   The OTA slews at its slew current into the effective load, then settles linearly
   with the feedback factor and the second pole (section Settling of the integrating
   phases). `dipsit settle` gives the slew time and the error at 200 ns of each phase at
   every corner point, and picks the worst phase and the worst point by row 2's limit.
   Row 2's own bench is not written yet.
7. Noise. Each capacitor's kT/C at the corner's temperature is referred to the input
   along its own charge path. The OTA's white and flicker noise reach the input
   multiplied by sum(C_s) over the input capacitor, about 2.2 in the shared
   realisation's phase A. The result is one input-referred rms a corner point, which the
   closure writes into design/dsm.sizes.tcl for the transient benches.

## Noise and gain budget

The budget is a sum of four lines, each as power relative to full scale in the band:

| Line | Budget |
|---|---|
| thermal, kT/C and OTA white noise | -97 dBFS |
| flicker | -103 dBFS |
| quantisation, with the OTA's gain at the worst corner point | -103 dBFS |
| settling | -103 dBFS |
| sum | -94.6 dBFS |

At -6 dBFS that is a mean SNDR of 88.6 dB. The closure computes each design point's own
lines and their sum, and a test holds the sum of these four against -94.6 dBFS. At the
chosen point's worst corner point, fs and 125 C, the lines read -92.7, -100.6, -103.3 and
far under -103 dBFS, 85.7 dB by budget (run AH). The quantisation and settling lines
meet their shares. kT/C alone reads -94.7 dBFS there.

Each switched capacitor is charged and emptied through switches once each a clock, and
each time leaves kT/C on it, so in both halves it puts 4 kT C of charge variance a clock
into its integrator. Phase A's charge meets C1 as the input's does and is referred by
Cin squared. Phase B's reaches v as g b1 times the input does, through the first
integrator, so it is shaped and more than 40 dB down in the band. As an example, two
units of input and two of DAC tap at ss and 125 C, 1.18 pF each, give 8 kT/Cin, or
-95.0 dBFS in the band at FS 0.9 V.

The OTA's white noise is the first threat. It is sampled at the integrating phase's
closed-loop bandwidth and reaches the input with the summing node's capacitance over the
input capacitor. At the summing node, whose error the integrating capacitor keeps, it
is 2 kT gamma nf beta/C_L for both halves, beta squared times the output's
kT/(beta C_L) (design review, T13), and it does not fall with more gm at a fixed load. In the paper's realisation that gain is about 19
and today's OTA comes to about -78 dBFS in the band at ss (design review, C1), 19 dB over
its line. That is the noise gain that made us change the realisation (design review,
F1). In the shared realisation the gain is about 2.2 in phase A, and phase B's noise
enters after the first integrator, so it is shaped. At the chosen point, with one input
set, it reads -97.4 dBFS at ss and 125 C, the pair's gate and the switches included
(run AH). Row 4
stays listed with its best figure, and the limit is not changed. The study records the
paper's realisation as the first two attempts, and the closure is the third.

The OTA's flicker noise is 2.75 to 4.08 uV rms over 488 to 1953 Hz after extraction
(datasheet, run C). After the paper's gain of 19 that is about -79 dBFS at the input
(design review, S1), and the shared realisation's 2.2 takes about 19 dB off. The input
pair gives 39 to 49 % of it, the sinks 34 to 43 % and the folding sources 5 to 8 %
(design review, C4), so chopping, if the closure asks for it, chops the whole OTA.

## kT/C in the transient

ngspice 45 cannot seed trnoise, so a record with trnoise sources changes at every run
(design review, R9). The gate bench injects the tool's input-referred noise with
trrandom sources (Gaussian, one value each microsecond), seeded by signoff. The same
bench with trnoise sources is a score run over several records, and the two must agree
in mean within 1 dB. Row 10 checks the tool's kT/C for the modulator's own sampling
switch and capacitor against a .noise run of that pair, integrated from 1 Hz to 100 GHz.

## Layout

Magic runs in batch with the kit's rc file. The kit's device generators draw single
devices, and the project's own procs arrange them. They draw the common-centroid input
pair (ABBA over BAAB), dummies at both ends of each matched row, guard rings (a p+ ring
on vss around NMOS devices, an n+ ring in n-well on vdd around PMOS devices, and one
ring around the input pair alone) and the routing. Each ring is labelled GR_name on its
metal, and every port is labelled on metal in the top cell. A layout query that reads
only the layout is to confirm that each ring is there.

## Verification

`signoff run signoff/dipsit.toml` is the project's sign-off. It runs DRC, LVS and
extraction, the benches of each row on the extracted netlists at every corner point,
the mismatch samples and the planted faults. Only a last line SIGNOFF PASS is signed
off. signoff/pending lists every row, fault and item that is not met or not built.

The planted faults are patches in tests/faults/, each applied to a copy. A quartered
input-pair width must fail rows 1 and 2, a pole outside the unit circle row 4, a
shorted CMFB divider LVS, a removed guard ring the layout query, and a swapped worst
and best corner the tool's tests. The design is never weakened so that a fault is
caught. The pair-width faults survive row 1 today, because the divider sets the gain
(design review, R12).

Before a block's corners count as closed, its shortest bench runs once at the crossings
that the ranges allow, such as slow and cold, fast and hot at low supply, and passives
at one extreme against transistors at the other.

## What is not built yet

The OTA sized from the tables, row 2's settling bench of each phase, the comparator, the flip-flops, the phase bench,
the modulator block and its layout, the guard-ring query and the PTAT front end with
its trim. signoff/pending names each with its reason.
