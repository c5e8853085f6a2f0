ota_cm: static output common mode of dipsit_ota against its target (row 3)
.param vcmi=0.75
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
ib vdd ibias 1u
* differential DC feedback, as in ota_ac
efb fb 0 outn outp 1
rfb fb fbl 1e12
cfb fbl 0 1
eip inp 0 vol='vcmi + 0.5*v(fbl)'
ein inn 0 vol='vcmi - 0.5*v(fbl)'
cl1 outp 0 2p
cl2 outn 0 2p
xdut inp inn outp outn vcm ibias vdd vss dipsit_ota
.control
op
let vocm_v = (v(outp)+v(outn))/2
let vcm_v = v(vcm)
let vocm_error_mv = (vocm_v - vcm_v)*1000
print vocm_v vcm_v vocm_error_mv
.endc
.end
