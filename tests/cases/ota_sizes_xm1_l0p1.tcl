# Test case: dipsit_ota's sizes with the pair's xm1 at L 0.1 um, below the kit's least L
set sizes {
    xm1   {model nfet_01v8_lvt w 20   l 0.1   nf 4  role pair}
    xm2   {model nfet_01v8_lvt w 20   l 2   nf 4  role pair}
    xm0   {model nfet_01v8_lvt w 64   l 2   nf 16 role tail}
    xmp1  {model pfet_01v8_lvt w 144  l 3   nf 12 role fold_source}
    xmp2  {model pfet_01v8_lvt w 144  l 3   nf 12 role fold_source}
    xmp3  {model pfet_01v8_lvt w 32   l 2   nf 4  role pcascode}
    xmp4  {model pfet_01v8_lvt w 32   l 2   nf 4  role pcascode}
    xmn3  {model nfet_01v8_lvt w 8    l 1   nf 2  role ncascode}
    xmn4  {model nfet_01v8_lvt w 8    l 1   nf 2  role ncascode}
    xmn1  {model nfet_01v8_lvt w 8    l 2   nf 4  role sink}
    xmn2  {model nfet_01v8_lvt w 8    l 2   nf 4  role sink}
    xmb0  {model nfet_01v8_lvt w 4    l 2   nf 1  role bias_diode}
    xmb1  {model nfet_01v8_lvt w 4    l 2   nf 1  role bias}
    xmpb  {model pfet_01v8_lvt w 12   l 3   nf 1  role bias_diode}
    xmpb2 {model pfet_01v8_lvt w 12   l 3   nf 1  role bias}
    xmncb {model nfet_01v8_lvt w 0.42 l 4   nf 1  role cascode_bias}
    xmb3  {model nfet_01v8_lvt w 4    l 2   nf 1  role bias}
    xmpcb {model pfet_01v8_lvt w 0.42 l 2   nf 1  role cascode_bias}
    xmct  {model nfet_01v8_lvt w 8    l 2   nf 2  role cmfb_tail}
    xmca  {model nfet_01v8_lvt w 32   l 0.5 nf 8  role cmfb_pair}
    xmcb  {model nfet_01v8_lvt w 32   l 0.5 nf 8  role cmfb_pair}
    xmcpa {model pfet_01v8_lvt w 6    l 1.5 nf 1  role cmfb_load}
    xmcpb {model pfet_01v8_lvt w 6    l 1.5 nf 1  role cmfb_load}
    xmcpc {model pfet_01v8_lvt w 12   l 1.5 nf 2  role cmfb_mirror}
    xmcpd {model pfet_01v8_lvt w 6    l 1.5 nf 1  role cmfb_mirror}
    xmcnd {model nfet_01v8_lvt w 4    l 2   nf 1  role cmfb_mirror}
    xmcne {model nfet_01v8_lvt w 8    l 2   nf 2  role cmfb_mirror}
    xmpr  {model pfet_01v8_lvt w 36   l 3   nf 3  role cmfb_replica}
    xmnr  {model nfet_01v8_lvt w 8    l 2   nf 2  role cmfb_replica}
    xmcn  {model nfet_01v8_lvt w 2    l 2   nf 1  role cmfb_diode}
    xr1   {model res_xhigh_po_0p35 w 0.35 l 3000 nseg 30 role divider}
    xr2   {model res_xhigh_po_0p35 w 0.35 l 3000 nseg 30 role divider}
    xc1   {model cap_mim_m3_1 w 16 l 16 role divider_shunt}
    xc2   {model cap_mim_m3_1 w 16 l 16 role divider_shunt}
}
