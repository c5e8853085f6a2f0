* between grid points, corner @CORNER@
.lib @LIB@ @PROCESS@
.temp @TEMP@
vbn bn 0 -@VSB@
vbp bp 0 @VSB@
vg0 g0 0 dc @VGS0@ ac 1
vd0 d0 0 @VDS@
x0 d0 g0 0 bn sky130_fd_pr__nfet_01v8_lvt w=10 l=@L0@ nf=2
vg1 g1 0 dc @VGS1@ ac 1
vd1 d1 0 @VDS@
x1 d1 g1 0 bn sky130_fd_pr__nfet_01v8_lvt w=10 l=@L1@ nf=2
vg2 g2 0 dc -@VGS2@ ac 1
vd2 d2 0 -@VDS@
x2 d2 g2 0 bp sky130_fd_pr__pfet_01v8_lvt w=10 l=@L2@ nf=2
vg3 g3 0 dc -@VGS3@ ac 1
vd3 d3 0 -@VDS@
x3 d3 g3 0 bp sky130_fd_pr__pfet_01v8_lvt w=10 l=@L3@ nf=2
.control
op
let gmid0 = @m.x0.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(i(vd0))
print gmid0
let gmid1 = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(i(vd1))
print gmid1
let gmid2 = @m.x2.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(i(vd2))
print gmid2
let gmid3 = @m.x3.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(i(vd3))
print gmid3
ac lin 1 1e5 1e5
let ft0 = abs(real(i(vd0)))/abs(imag(i(vg0)))*1e5
print ft0
let ft1 = abs(real(i(vd1)))/abs(imag(i(vg1)))*1e5
print ft1
let ft2 = abs(real(i(vd2)))/abs(imag(i(vg2)))*1e5
print ft2
let ft3 = abs(real(i(vd3)))/abs(imag(i(vg3)))*1e5
print ft3
.endc
.end
