ota_ac: open-loop differential DC gain of dipsit_ota (row 1)
.param vcmi=0.75
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
* bias drawn from vdd, so idd_ua counts it
ib vdd ibias 1u
* differential DC feedback: fbl follows -(outp - outn) below 1.6e-13 Hz only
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
let idd_ua = -i(vdd)*1e6
print idd_ua
ac dec 20 1 1e9
let g = db(v(outp)-v(outn))
let ph = 180/pi*cph(v(outp)-v(outn))
meas ac dc_gain_db find g at=1
meas ac ugf_hz when g=0
meas ac ph_ugf find ph when g=0
let pm_deg = 180 + ph_ugf
print pm_deg
.endc
.end
