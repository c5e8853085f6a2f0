* Test bench only, ideal elements: the shared realisation's loop, one OTA integrating e and v in turn

* C1 is the unit and the reference 1 V; the wrapper sets the ratios, the input and the run
.param c1 = 1p
.param clock = 1u
.param a = {pwr(10, gain/20)}
.param wa1 = {b*(m1 - split)}
.param wa2 = {b*(m2 + split)}
.param wb = {g*c2*b*split}

* Roff is 1e15 so that the floating capacitors lose about 1e-9 of the reference a clock;
* at 1e12 they lost 4e-7 and the bits parted from the behavioural loop's. A max step
* under 10 ns leaves ngspice a singular matrix at this ratio of Roff to Ron.
.model sw sw vt=0.5 ron=1 roff=1e15

* phases in each clock: A 10 to 442 ns, short 460 to 492 ns, B 510 to 942 ns, short 960 to 992 ns
Vpa pa 0 PULSE(0 1 10n 1n 1n 430n 1u)
Vpb pb 0 PULSE(0 1 510n 1n 1n 430n 1u)
Vshort short 0 PULSE(0 1 460n 1n 1n 30n 500n)
Vlatch latch 0 PULSE(0 1 960n 1n 1n 30n 1u)

* A and B of even and odd clocks, for the two input sets
Vpa0 pa0 0 PULSE(0 1 10n 1n 1n 430n 2u)
Vpa1 pa1 0 PULSE(0 1 1010n 1n 1n 430n 2u)
Vpb0 pb0 0 PULSE(0 1 510n 1n 1n 430n 2u)
Vpb1 pb1 0 PULSE(0 1 1510n 1n 1n 430n 2u)

* a capacitor that samples SOURCE against ground and gives its charge to x, top plate grounded
.subckt branch source x sample give c=1p
C top bottom {c}
S1 top source sample 0 sw
S2 bottom 0 sample 0 sw
S3 top 0 give 0 sw
S4 bottom x give 0 sw
.ends

.subckt feedback x out close c=1p
C left right {c}
S1 left x close 0 sw
S2 right out close 0 sw
.ends

.subckt hold in out track c=1p
S1 in out track 0 sw
C out 0 {c}
.ends

* OTA
Eota out 0 0 x {a}
Cp x 0 {cp*c1}
Sx x 0 short 0 sw
So out 0 short 0 sw

* phase A: e on C1
X1 x out pa feedback c={c1}
Xin0 u x pb0 pa0 branch c={b1*c1}
Xin1 u x pb1 pa1 branch c={b1*c1}
Xa1 ra1 x latch pa branch c={abs(wa1)*c1}
Xa2 ra2 x pb pa branch c={abs(wa2)*c1}

* phase B: v on C2, its input capacitor sampling e while it loads the OTA in phase A
X2 x out pb feedback c={c2*c1}
Xsample out x pa pb branch c={g*c2*c1}
Xb rb x pa pb branch c={abs(wb)*c1}

* Comparator at the end of B, and the bit held through the next clock. The wrapper drives
* dither with the behavioural loop's comparator noise, so that both decide alike near 0.
Xv out held_v pb hold c={c1}
Bq q 0 V = v(held_v) + v(dither) >= 0 ? 1 : -1
Xbit q bit latch hold c={c1}
Xe out held_e pa hold c={c1}

* DAC taps: dac_a1 samples y[n-1] from the comparator in the latch window, dac_a2 and
* dac_b the held bit in the phase before they give
Ea1 ra1 0 q 0 {sgn(wa1)}
Ea2 ra2 0 bit 0 {sgn(wa2)}
Eb rb 0 bit 0 {sgn(wb)}

* The input holds each clock's sample of the sine, u[n] through clock n. A SIN source
* sampled at the switch's opening came out up to 80 ps off within the 1 ns edge, and
* the bits parted from the behavioural loop's after about 1000 clocks.
Bin u 0 V = amplitude*sin(2*pi*bin*(floor(time/clock) - warmup)/points + phase*pi/180)

* The held nodes stay put across each clock's start, so one output point a clock,
* interpolated, reads y, e and v of the clock before.
* The trapezoidal rule stalled on the switches' picosecond time constants; Gear does not.
.options interp method=gear
.tran {clock} {clocks*clock} 0 {clock/steps} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(bit) v(held_e) v(held_v)
.endc
