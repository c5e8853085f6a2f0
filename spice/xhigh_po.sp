* Sheet resistance of xhigh_po; the run deck puts the corner's model files before it

* two lengths at each width, 10 mV across
v35a  r35a  0 0.01
x35a  r35a  0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
v35b  r35b  0 0.01
x35b  r35b  0 0 sky130_fd_pr__res_xhigh_po_0p35 l=200
v141a r141a 0 0.01
x141a r141a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=100
v141b r141b 0 0.01
x141b r141b 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=200
v285a r285a 0 0.01
x285a r285a 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=100
v285b r285b 0 0.01
x285b r285b 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=200

.control
set wr_singlescale
set wr_vecnames
foreach t $temps
  option temp=$t
  op

  * resistance per um of length, so the end resistance drops out
  let r0p35 = (0.01/i(v35a) - 0.01/i(v35b))/100
  let r1p41 = (0.01/i(v141a) - 0.01/i(v141b))/100
  let r2p85 = (0.01/i(v285a) - 0.01/i(v285b))/100

  * sheet resistance and width loss from the two wide widths
  let rsh = (2.85 - 1.41)/(1/r2p85 - 1/r1p41)
  let dw = 1.41 - rsh/r1p41
  wrdata xhigh_po_{$t} r0p35 rsh dw
end
.endc
