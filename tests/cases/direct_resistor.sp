* direct resistor, corner @CORNER@
.lib @LIB@ @SECTION@
.temp @TEMP@
vr r 0 0.01
xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3000
.control
op
let r3000 = 0.01/abs(i(vr))
print r3000
.endc
.end
