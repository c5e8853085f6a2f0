* Test case: a kit models file whose second bin has a garbled wmin
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
.ends
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1.01E-3 rdswmin = 0
.model nlowvt_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7x
+ wmax = 1.01E-3 rdswmin = 0
