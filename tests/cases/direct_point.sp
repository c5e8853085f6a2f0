* direct run, corner @CORNER@
.lib @LIB@ @PROCESS@
.temp @TEMP@
vgn gn 0 dc @VGSN@ ac 1
vdn dn 0 @VDS@
vbn bn 0 -@VSB@
xn dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=10 l=@LN@ nf=2
vgp gp 0 dc -@VGSP@ ac 1
vdp dp 0 -@VDS@
vbp bp 0 @VSB@
xp dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt w=10 l=@LP@ nf=2
vsupply sup 0 @VDD@
vpass s 0 @PASS@
vacross ds s 0.01
xsw ds sup s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1
.control
op
let ngmid = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(i(vdn))
let pgmid = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(i(vdp))
let ron = 0.01/abs(i(vacross))*5
print ngmid pgmid ron
ac lin 1 1e5 1e5
let nft = abs(real(i(vdn)))/abs(imag(i(vgn)))*1e5
let pft = abs(real(i(vdp)))/abs(imag(i(vgp)))*1e5
print nft pft
.endc
.end
