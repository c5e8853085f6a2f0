* Test case: dipsit_ota with the divider half xr1 at 2000 um
.subckt dipsit_ota inp inn outp outn vcm ibias vdd vss
* input pair and tail
xm1   fn    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4
xm2   fp    inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4
xm0   tail  ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=16
* folding sources and PMOS cascodes
xmp1  fn    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=3 nf=12
xmp2  fp    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=3 nf=12
xmp3  outn  pcas  fn    vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4
xmp4  outp  pcas  fp    vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4
* NMOS cascodes and sinks N1/N2
xmn3  outn  ncas  sn    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
xmn4  outp  ncas  sp    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
xmn1  sn    cmfb  vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4
xmn2  sp    cmfb  vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4
* bias
xmb0  ibias ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xmb1  pb    ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xmpb  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=1
xmpb2 ncas  pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=1
xmncb ncas  ncas  vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1
xmb3  pcas  ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1
* CMFB amplifier
xmct  ctail ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2
xmca  cma   tap   ctail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
xmcb  cmb   vcm   ctail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
xmcpa cma   cma   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1
xmcpb cmb   cmb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1
xmcpc cmfb  cma   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 nf=2
xmcpd cmd   cmb   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 nf=1
xmcnd cmd   cmd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xmcne cmfb  cmd   vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2
* CMFB replica of the folding and tail currents, and the diode to N1/N2
xmpr  cmfb  pb    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3 nf=3
xmnr  cmfb  ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2
xmcn  cmfb  cmfb  vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
* divider (top plate of each MIM on tap)
xr1   outp  tap   vss   sky130_fd_pr__res_xhigh_po_0p35 l=2000
xr2   outn  tap   vss   sky130_fd_pr__res_xhigh_po_0p35 l=3000
xc1   tap   outp  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2   tap   outn  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends dipsit_ota
