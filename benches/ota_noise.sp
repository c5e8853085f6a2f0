ota_noise: input-referred noise of dipsit_ota, flicker in the signal band and wide band
* Bench of the second review's case 1 (the OTA's 1/f noise in the signal band) and the
* ngspice side of row 9 (pred_noise: input-referred rms over 1 kHz to 10 MHz). Open loop
* as benches/ota_ac.sp: the operating point is set by a DC-only feedback path.
* The signal band's noise bins are 2 to 8 of a 4096-point record at 1 MHz: 488 to 1953 Hz.
* Prints: vn_1k_nv (nV/rtHz at 1 kHz), vn_100k_nv (nV/rtHz at 100 kHz, thermal floor),
* vn_band_uv (uV rms, 488 to 1953 Hz), vn_wide_uv (uV rms, 1 kHz to 10 MHz).
.param vcmi=0.75
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
ib vdd ibias 1u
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
noise v(outp,outn) vac dec 20 488 1953 1
setplot noise4
let vn_band_uv = inoise_total*1e6
print vn_band_uv
noise v(outp,outn) vac dec 20 1k 10meg 1
setplot noise6
let vn_wide_uv = inoise_total*1e6
print vn_wide_uv
.endc
.end
