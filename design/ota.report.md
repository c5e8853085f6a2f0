# dipsit_ota: first-cut sizing by hand

This report gives the hand calculation behind design/ota.sizes.tcl, the first cut of
dipsit_ota. The OTA sizing from the tables, a step `dipsit ota` that is not built yet,
is to replace it. The cell is
cells/dipsit_ota.spice; its benches are benches/ota_ac.sp (row 1), benches/ota_cm.sp
(row 3) and benches/ota_noise.sp (second review, case 1).

The sizes file gives each device its model, w, l and nf in um, and a role. A divider
resistor's l is the body length of one whole half, which the layout draws as nseg equal
segments in series. A MIM is given by its w and l. The hand netlist follows the sizes
file (`make check-sizes`) and the layout reads it.

## 1. Targets

| Row | Figure | Limit (the specification) | Design aim of this cut |
|---|---|---|---|
| 1 | ota_ac.dc_gain_db | at least 55 dB | 60 dB or more at every corner point, on the schematic |
| 3 | ota_cm.vocm_error_mv | -30 mV to +30 mV | 5 mV or less systematic at every corner point |

Supply 1.14 V to 1.26 V; temperature -40 C to 125 C (design description, section
Corners). The output CM target vcm is VDD/2 in the benches; the input CM vcmi is 0.75 V,
the benches' own source.

## 2. Structure

1. NMOS lvt input pair xm1/xm2, tail xm0.
2. PMOS lvt folding sources xmp1/xmp2, PMOS cascodes xmp3/xmp4.
3. NMOS lvt cascodes xmn3/xmn4 and sinks xmn1/xmn2 (N1/N2) on node cmfb.
4. Bias from one current, ibias = 1 uA, into the diode xmb0. Cascode gates from small
   diodes: ncas from xmncb (0.42/4 um), pcas from xmpcb (0.42/2 um).
5. CMFB: divider xr1/xr2 (xhigh_po, 0.35 um wide) from the outputs to tap, shunted by
   MIM xc1/xc2. An NMOS pair xmca/xmcb compares tap with vcm. Design review R3: a PMOS
   pair at vcm has no headroom at ss, -40 C, 1.14 V; the NMOS pair has.
6. Node cmfb sums three currents. Its diode xmcn sets N1/N2 by the ratio K = 4:

   | Current | Device | Nominal |
   |---|---|---|
   | replica of one folding source, I_P/4 | xmpr (3 of 12 fingers) | +3 uA |
   | replica of half the tail, I_tail/8 | xmnr (2 of 16 fingers) | -2 uA |
   | CMFB correction 2 (Ia - Ib) | xmcpc, xmcpd-xmcnd-xmcne | 0 uA |
   | into the diode xmcn | | 1 uA, so N1 = N2 = 4 uA |

   The replicas make N1's nominal current I_P - I_tail/2 at every corner, so the CMFB
   only corrects the rest. The first try, a plain diode fed by one side of the pair,
   left 17 mV to 36 mV of systematic CM error (probe runs of 2026-12-23, section 6).

## 3. Currents

| Branch | Current |
|---|---|
| tail xm0 (16 fingers of the bias diode's 1 uA) | 16 uA |
| folding sources xmp1 + xmp2 (12 fingers each of xmpb's 1 uA) | 24 uA |
| cascode branches (I_P - I_tail/2) | 2 x 4 uA |
| bias branches pb, ncas, pcas | 3 x 1 uA |
| CMFB: pair tail 2 uA, correction mirrors 3 uA, replica xmpr 3 uA | 8 uA (from vdd: 2 + 3 + 3) |
| ibias, fed by the bench from vdd | 1 uA |
| total from vdd, hand sum | 24 + 3 + 8 + 1 = 36 uA |

The benches measured 33.1 uA to 38.4 uA (idd_ua, section 5).

## 4. Gain by hand

Gain = gm1 x (Rout || R_half), where R_half is one divider half (the tap is an AC
ground for the differential signal).

1. Rout_p = (gm3 / gds3) / (gds1 + gds_p1); Rout_n = (gm_n3 / gds_n3) / gds_n1.
2. R_half = rs x (l - 0.0592 um) / W_eff, with W_eff = 0.35 - 0.056 - 0.0672 x 0.34
   = 0.2712 um (the kit's model equation for w = 0.35 um), rs from the kit's
   parameters_res_*.spice (2000 ohm/sq nominal, +-300 at res high/low) and its
   temperature terms tc1 = -1.47e-3 - 5e-7 rs per K, tc2 = 2.7e-6 per K2 about 25 C.
3. The divider is sized at its worst sheet resistance (design review R11): ff (res
   low), 125 C: rs = 1700 x (1 - 0.232 + 0.027) = 1351.5 ohm/sq, so l = 3000 um gives
   R_half = 1351.5 x 2999.94 / 0.2712 = 14.95 Mohm. At ss (res high), -40 C,
   rs = 2300 x 1.181 = 2717 ohm/sq and R_half = 30.0 Mohm.

Small-signal values from the operating point of the probe run (ngspice 45, 2026-12-23, kit
library sections tt and ff with nominal resistors,
cells/dipsit_ota.spice in the bench of benches/ota_ac.sp):

| Point | gm1 | gds1 | gds_p1 | gm3/gds3 | gm_n3/gds_n3 | gds_n1 | Rout_p | Rout_n | R_half | Gain by hand | Gain simulated (section 7) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 141 uS | 1.12 uS | 2.57 uS | 90.1 | 73.0 | 1.24 uS | 24.4 Mohm | 59.0 Mohm | 22.0 Mohm | 1366 V/V, 62.7 dB | 63.4 dB |
| ff, 125 C | 121 uS | 0.91 uS | 2.25 uS | 65.0 | 73.4 | 1.35 uS | 20.5 Mohm | 54.5 Mohm | 14.95 Mohm | 899 V/V, 59.1 dB | 60.7 dB |

The hand figure lies 0.7 dB and 1.6 dB under the simulation. Rout and the divider are
of one size, so both set the gain (design review R11).

## 5. Headroom

Every device was checked at all fifteen corner points for VDS - VDSAT (probe runs of
2026-12-23). The least margins of the first cut:

| Device | Point | VDS - VDSAT |
|---|---|---|
| xmct (CMFB tail) | ss, -40 C, 1.14 V | 24 mV (weak inversion: 3.5 UT = 70 mV of VDS) |
| xmct | fs, -40 C | 44 mV |
| xmb3 (pcas bias) | ss, -40 C | 71 mV |
| xmcpa, xmcpb (CMFB loads) | fs, 125 C | 77 mV |

All others keep 80 mV or more.

## 6. CM loop

The divider's tap sees about 10 Mohm and the CMFB pair's gate. With 0.1 pF shunts a
20 mV step on vcm overshot by 17 mV and crept back over microseconds; with 0.5 pF
(MIM 16 x 16 um, 0.51 pF) the overshoot is 1.2 mV and the step settles in 0.25 us (probe
runs at tt, 27 C, 2026-12-23). The shunts load each output with about 0.5 pF more: the
unity-gain frequency falls from 9.9 MHz to 8.3 MHz at tt, 27 C.

## 7. Results on the schematic

Runs: `signoff sim signoff/dipsit.toml BENCH --schematic --corner C --samples 0 --at
temp=-40,27,125` for each corner C, 2026-12-23. These are schematic figures; the signed
figures are signoff's, after extraction.

| Corner | Temp | dc_gain_db | ugf_hz | pm_deg | idd_ua | vocm_error_mv | vn_band_uv |
|---|---|---|---|---|---|---|---|
| tt | -40 | 63.87 | 9.28e6 | 82.6 | 34.31 | 2.73 | 2.88 |
| tt | 27 | 63.40 | 8.30e6 | 81.7 | 35.88 | 2.07 | 3.30 |
| tt | 125 | 61.22 | 7.12e6 | 81.2 | 37.39 | 1.29 | 3.87 |
| ss | -40 | 64.94 | 9.05e6 | 83.0 | 33.11 | 2.99 | 2.81 |
| ss | 27 | 64.09 | 8.08e6 | 82.1 | 34.98 | 2.22 | 3.24 |
| ss | 125 | 60.65 | 6.93e6 | 81.5 | 36.65 | 1.41 | 3.81 |
| ff | -40 | 62.59 | 9.50e6 | 82.2 | 35.39 | 2.73 | 2.97 |
| ff | 27 | 62.33 | 8.50e6 | 81.3 | 36.76 | 2.07 | 3.37 |
| ff | 125 | 60.73 | 7.31e6 | 80.8 | 38.28 | 1.32 | 3.96 |
| sf | -40 | 63.85 | 9.25e6 | 83.2 | 33.60 | 2.01 | 2.84 |
| sf | 27 | 63.52 | 8.28e6 | 82.3 | 35.31 | 1.44 | 3.26 |
| sf | 125 | 61.75 | 7.10e6 | 81.7 | 36.89 | 0.68 | 3.83 |
| fs | -40 | 63.92 | 9.32e6 | 81.8 | 35.02 | 3.57 | 2.94 |
| fs | 27 | 63.15 | 8.32e6 | 81.0 | 36.51 | 2.78 | 3.35 |
| fs | 125 | 60.03 | 7.13e6 | 80.7 | 38.43 | 2.00 | 3.98 |

Mismatch at tt, 30 samples, three temperatures (`signoff sim signoff/dipsit.toml ota_ac
--schematic` and `... ota_cm --schematic`, 2026-12-23): dc_gain_db 60.30 dB to 64.92 dB
(sigma 0.41 dB to 0.60 dB); vocm_error_mv -9.35 mV to 12.27 mV (sigma 4.5 mV to 4.9 mV).

## 8. Layout

`make views` runs the Magic builders of layout/ (entry layout/views.tcl) and writes
build/layout/dipsit_ota.gds. Floorplan, bottom to top:

1. The CMFB divider: 2 x 30 segments of sky130_fd_pr__res_xhigh_po_0p35, each 100 um
   long, stacked; the two 16 um x 16 um MIM shunts over the field, right of the heads.
2. The NMOS region in ring GR_nmos (p+ to vss): the input pair in its own ring GR_pair,
   4 units a device in rows A B B A and B A A B with a dummy at each row's end; three
   rows of bias, CMFB and sink devices; the sinks xmn1/xmn2 between end dummies.
3. The PMOS region in n-well and ring GR_pmos (n+ to vdd): cascodes, bias and CMFB loads;
   above them the folding sources xmp1/xmp2 in 2 halves each, dummy xmp1 xmp2 xmp2 xmp1
   dummy.
4. Routing: one met4 trunk a net, one met3 vertical a pin. Every port is labelled on its
   met4 trunk in the netlist's port order.

| Row | Figure | Value | Run |
|---|---|---|---|
| 1 | Bounding box | 108.96 um x 108.75 um | `make views`, 2026-12-23 |
| 2 | Area | 11885 um2 | signoff figure dipsit_ota.area_um2, run A |
| 3 | Wiring capacitance | 981.2 fF | signoff pex, run A |
| 4 | DRC | no violation | signoff drc, run A |
| 5 | LVS | 34 devices and 8 ports match; dummies drop out | signoff lvs, run A |

Run A: `signoff run signoff/dipsit.toml -v` on commit 7438e69, 2026-12-23, 2 min 56 s on
8 cores; verdict SIGNOFF OPEN.

### Layout procs

The builders take every size from design/ota.sizes.tcl and the MOS connections and port
order from cells/dipsit_ota.spice, and no number of the sizes file is retyped in
layout/. The kit's generators draw single devices only, always with their own guard ring
off. The arrangement, the rings and the routing are our procs. From the project root,
`make views` runs

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/views.tcl
```

which sources the procs and the sizes file, builds the cell, writes the GDS and prints
the bounding box in um and um2. Magic quits by itself and exits 1 on any error.

ota::build reads the ports and the terminals of every MOS from the netlist, then draws the
divider, the NMOS region, the PMOS region and the routing, labels the ports and flattens
the hierarchy into cell dipsit_ota. In the NMOS region the input pair sits on the left and
the three rows on its right. The bottom row holds the bias devices and the tail xm0 in 2
halves. In the CMFB row the pair xmca/xmcb stands between dummies, and in the top row the
cascodes xmn3/xmn4 have end dummies of their own next to the sinks'. In the lower PMOS
row the cascodes xmp3/xmp4 and the load pair xmcpa/xmcpb each stand between dummies. Rings
GR_nmos and GR_pmos both take the width of the widest of the two regions and the divider.

| Limit (ota::build) | Value |
|---|---|
| gap between devices in a row | 1.5 um |
| gap between rows | 2.5 um |
| ring clearance to devices | 1.0 um |
| gap from the divider to ring GR_nmos | 2.5 um |
| gap from ring GR_nmos to ring GR_pmos | 3.0 um |

cc::pair draws each of xm1 and xm2 as 4 units of one finger, w/4 wide and of the device's
length, and its dummies (all terminals on vss) with the same finger. In each row the
sources of the 4 units share one met2 strap, which gives one tail pin a row, while drains
and gates keep pins of their own. The router is asked to put the trunks of tail, fn, fp,
inp and inn in the channel between the two rows. Ring GR_pair is p+ to vss, as GR_nmos.

| Limit (cc::pair) | Value |
|---|---|
| units per device | 4 |
| gap between units | 1.2 um |
| channel between the rows | 3.0 um |
| ring clearance to the units | 1.0 um |

dev::mos has the kit generator draw nf fingers of width w/nf with gate contacts on top
only. A met1 bar joins the gate contacts and a met2 strap over it is pin G. Even diffusion
stripes are the source and odd stripes the drain. Pin S is a met2 strap across the top of
the diffusion and pin D one across the bottom, each the device's full width and joined to
its own stripes through via1. A single finger narrower than 1.1 um, such as xmncb and
xmpcb at 0.42 um, gets a met2 pad on each stripe instead. The proc returns the cell name
and keeps the cell's bounding box and pins, in um and cell coordinates, in dev::cells for
placing. dev::res and dev::mim keep a like record for a divider segment and a MIM, with
the boxes of the layers that div::build joins instead of pins.

| Limit (dev::mos) | Value |
|---|---|
| gate bar and strap height | 0.40 um |
| source and drain strap height | 0.40 um |
| stripe pitch (kit generator) | l + 0.29 um |

A dummy (dum::mos) is one finger with its row's finger width and length. One met2 plate
joins its source, drain and gate, so it has a single pin T. The builder puts T on vss in
NMOS rows and on vdd in PMOS rows, the bulk's net, and LVS then drops it as a shorted
dummy.

gr::ring draws a ring round a box given by its outer edge. It is a tap diffusion strip,
p+ (psubstratepdiff) for kind p and n+ (nsubstratendiff) for kind n, with one licon
strip along its middle under local interconnect and one mcon strip on that under met1.
The label GR_<name> sits on the ring's met1 at the middle of its left side. met2 pads
through via1 at the middle of the top and bottom sides are the ring's pins on its net. The
proc reads no size. The builder gives each ring its region and paints the n-well round a
kind n ring.

| Limit (gr::ring) | Value |
|---|---|
| tap diffusion width | 0.50 um |
| licon and mcon strip | 0.17 um |
| li and met1 width | 0.33 um |

div::build draws xr1 (outp to tap) and xr2 (outn to tap) as nseg segments of length
l/nseg each, in series. It stops with an error unless the two halves and the two MIMs are
equal and nseg is even. The 2 nseg segments lie horizontally, the generator's cell turned
by 90 degrees, and are stacked upwards. xr1 takes segments 0 to nseg-1 and xr2 the rest.
met1 jumpers join each chain end to end, alternating between right and left heads, so
that both chains start and end on the left. outp is at segment 0, tap at segments nseg-1
and nseg, which one jumper joins, and outn at the top segment. Each of these three nets
has a via stack from via1 to via3 on its head and a met2 pin strap across the left margin,
where the router takes it up. xc1 sits below the tap row and xc2 above it, both right of
the heads. met4 paths join outp to the bottom-plate strip of xc1 from below, outn to that
of xc2 from above, and tap to both top plates between them. The router keeps its met3 and
met4 out of a margin round each MIM.

| Limit (div::build) | Value |
|---|---|
| segment spacing (kit generator) | 0.48 um |
| left margin for the router | 4.0 um |
| MIM gap to the tap row | 1.5 um |
| met4 path width | 0.50 um |
| met4 path width, outp and outn into the bottom-plate strips | 0.48 um |
| router keep-out round a MIM | 1.5 um |

The router (lay::route) starts from the pins, one met2 strap for every device terminal,
placed in um of the top cell. A pin's met3 vertical lands on its strap with via2 and on
its net's trunk with via3. A net's trunk heights are tried nearest the median of its pins
first, or nearest its hinted height. Verticals and trunks keep the router's spacing from
every other shape. That holds for shapes of their own net too, unless the two merge. A
plan that leaves nets without a trunk starts again with those nets first, and only a
complete plan is drawn.

| Limit (lay::route) | Value |
|---|---|
| met3 vertical width | 0.42 um |
| met4 trunk width | 0.40 um |
| met3 and met4 spacing kept by the router | 0.34 um |
| trunk pitch tried | 0.10 um |
| plans tried, at most | 40 |

## 9. Results after extraction

The extracted netlist carries wiring capacitance only (parasitics "c").

Rows 1 and 3 at the fifteen corner points, no mismatch (run C, the specification's rows
ota_gain_corners and ota_cm_corners; ugf_hz, pm_deg and idd_ua from run B below). Run A
gave the same values in the project's own corner rows, which run C replaced.

| Corner | Temp | dc_gain_db | vocm_error_mv | ugf_hz | pm_deg | idd_ua |
|---|---|---|---|---|---|---|
| tt | -40 | 63.87 | 2.73 | 9.12e6 | 79.6 | 34.31 |
| tt | 27 | 63.40 | 2.07 | 8.15e6 | 78.7 | 35.88 |
| tt | 125 | 61.22 | 1.29 | 6.99e6 | 78.3 | 37.40 |
| ss | -40 | 64.83 | 3.65 | 8.82e6 | 79.8 | 32.89 |
| ss | 27 | 64.00 | 2.86 | 7.88e6 | 79.0 | 34.79 |
| ss | 125 | 60.58 | 2.08 | 6.77e6 | 78.6 | 36.48 |
| ff | -40 | 62.72 | 2.09 | 9.42e6 | 79.2 | 35.60 |
| ff | 27 | 62.44 | 1.43 | 8.41e6 | 78.2 | 36.95 |
| ff | 125 | 60.81 | 0.64 | 7.20e6 | 77.9 | 38.44 |
| sf | -40 | 64.23 | 1.66 | 9.23e6 | 79.6 | 33.36 |
| sf | 27 | 63.81 | 1.10 | 8.23e6 | 78.8 | 35.10 |
| sf | 125 | 62.00 | 0.34 | 7.05e6 | 78.4 | 36.70 |
| fs | -40 | 63.53 | 4.00 | 9.01e6 | 79.1 | 35.25 |
| fs | 27 | 62.84 | 3.17 | 8.06e6 | 78.2 | 36.71 |
| fs | 125 | 59.74 | 2.36 | 6.92e6 | 78.1 | 38.62 |

idd_ua is the supply current of the OTA with its 1 uA bias input, at the bench's
operating point.

Mismatch, 30 samples at each of the fifteen corner points (run B), least and greatest:

| Corner | dc_gain_db, least | Where | vocm_error_mv, least | Where | vocm_error_mv, greatest | Where |
|---|---|---|---|---|---|---|
| tt | 60.24 | 125 C, sample 20 | -9.09 | 125 C, sample 5 | 13.73 | -40 C, sample 30 |
| ss | 59.12 | 125 C, sample 20 | -8.51 | 125 C, sample 5 | 14.90 | -40 C, sample 30 |
| ff | 60.05 | 125 C, sample 20 | -9.52 | 125 C, sample 5 | 12.88 | -40 C, sample 30 |
| sf | 61.18 | 125 C, sample 20 | -10.45 | 125 C, sample 5 | 12.82 | -40 C, sample 30 |
| fs | 58.46 | 125 C, sample 20 | -7.52 | 125 C, sample 5 | 14.85 | -40 C, sample 30 |

Run B: `signoff sim signoff/dipsit.toml ota_ac ota_cm --corner C --at temp=-40,27,125
--out build/points/C -j 1` for each corner C, on commit 7438e69, 2026-12-23 (extracted
netlists, 30 samples at each point: 450 a bench). Its tt samples equal run A's. The
specification runs the samples at tt only (rows ota_gain and ota_cm) and the other
corner points without mismatch; run B is the full sweep, made once and not part of CI.

Run C: `signoff run signoff/dipsit.toml -v` on commit 6d6b542 (the locked limits file
with the corner rows), with the project's own corner rows removed, 2026-12-23. The cell
and layout are those of run A.

The samples draw mismatch per device of the extracted netlist: adding the end dummies
of the cascode and CMFB rows (between commits 2791d80 and 7438e69) changed the draw.
At tt the CM error's spread went from -5.01 mV to 9.40 mV to -9.09 mV to 13.73 mV over
the same 90 runs, while the nominal figures moved by less than 0.05 dB and 0.01 mV.

## 10. What this cut does not meet, and what is not run here

1. Second review, case 2: a 55 dB OTA moves the NTF zeros out of the band. This cut
   gives 59.7 dB at its worst corner point after extraction (fs, 125 C); the case asks
   about 74 dB. The divider cannot give that in a reasonable area: R_half would have to
   rise about fivefold. The probe doc/probes/s2_leak.tcl (2026-12-23) gives a median
   SNDR of 68.3 dB at 60.03 dB of OTA gain and 92.6 dB at 74 dB (Design review, finding
   S2). The choice (a switched-capacitor CMFB or another CM sense) belongs to the
   closure table and stays open in signoff/pending.
2. Second review, case 1: the OTA's flicker noise, 2.8 uV to 4.0 uV rms over 488 Hz to
   1953 Hz at its input on the schematic (vn_band_uv above), 2.75 uV to 4.08 uV after
   extraction at the five corners (stretch row case_s1_flicker, run A). Referred to the
   modulator's input by the case's ratio 19 and a 1 V full scale, that is about -81 dBFS
   to -79 dBFS. Chopping or correlated double sampling belongs to the modulator
   (design description, section The integrator) and stays open.
3. Settling (row 2) is not run: the settling bench comes with the OTA sizing from the
   tables.
4. The headroom check in code (ota.tcl, design review R3) is not written yet. It comes
   with the OTA sizing from the tables.
5. The planted fault pair_w_quartered_gain (xm1 and xm2 at 5 um) is not caught: row 1
   reads 56.215 dB at worst (tt, 125 C, sample 7) in run A's faults check. The divider
   sets the gain, so the pair's width moves it by about 4 dB only (design review R12).
   The fault pair_w_quartered_gain_corners, the same patch judged at the fifteen corner
   points without mismatch, is not caught either: 55.466 dB at worst (fs, 125 C) in
   run C's faults check. The design is not weakened to catch them; both faults stay in
   signoff/pending.
