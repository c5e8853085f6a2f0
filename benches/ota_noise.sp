ota_noise: input-referred noise of dipsit_ota in the signal band and wide band
.param vcmi=0.75
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
ib vdd ibias 1u
* differential DC feedback, as in ota_ac
efb fb 0 outn outp 1
rfb fb fbl 1e12
cfb fbl 0 1
vac ac 0 dc 0 ac 1
eip inp 0 vol='vcmi + 0.5*v(fbl) + 0.5*v(ac)'
ein inn 0 vol='vcmi - 0.5*v(fbl) - 0.5*v(ac)'
cl1 outp 0 2p
cl2 outn 0 2p
xdut inp inn outp outn vcm ibias vdd vss dipsit_ota
.control
op
noise v(outp,outn) vac dec 10 1k 100k
setplot noise1
let vn_1k_nv = inoise_spectrum[0]*1e9
let vn_100k_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
print vn_1k_nv vn_100k_nv
* noise bins 2 to 8 of a 4096-point record at 1 MHz
noise v(outp,outn) vac dec 20 488 1953 1
setplot noise4
let vn_band_uv = inoise_total*1e6
print vn_band_uv
* band of row 9
noise v(outp,outn) vac dec 20 1k 10meg 1
setplot noise6
let vn_wide_uv = inoise_total*1e6
print vn_wide_uv
.endc
.end
