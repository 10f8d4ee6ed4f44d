Resistor TC against card values
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* hold 1 mV across each resistor to keep voltage coefficients out
Vpoly  poly 0 1m
Xpoly  poly 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
Vgen   gen 0 1m
Xgen   gen 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
Vhigh  high 0 1m
Xhigh  high 0 0 sky130_fd_pr__res_high_po_0p35 l=10
Vnd    nd 0 1m
Xnd    nd 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=100

* use the bare p-diffusion card because the kit subcircuit quantizes its DC current
Vpd    pd 0 1m
Rpd    pd 0 rpdiff w=0.42 l=100

.control
set num_threads=1

* measure each resistor at three temperatures
foreach t -40 27 125
  option temp=$t
  op
  let r_poly = -1m/i(Vpoly)
  let r_gen = -1m/i(Vgen)
  let r_high = -1m/i(Vhigh)
  let r_nd = -1m/i(Vnd)
  let r_pd = -1m/i(Vpd)
  echo "temp = $t"
  echo "r_xhigh_po_0p35 = $&r_poly"
  echo "r_xhigh_po_w0p35 = $&r_gen"
  echo "r_high_po_0p35 = $&r_high"
  echo "r_generic_nd = $&r_nd"
  echo "r_pd_card = $&r_pd"
end

* fit tc1 and tc2 about 27 C from the three points
let rp = vector(3)
let rn = vector(3)
let rq = vector(3)
let rp[0] = op1.r_poly
let rp[1] = op2.r_poly
let rp[2] = op3.r_poly
let rn[0] = op1.r_nd
let rn[1] = op2.r_nd
let rn[2] = op3.r_nd
let rq[0] = op1.r_pd
let rq[1] = op2.r_pd
let rq[2] = op3.r_pd
let det = (-67)*98*98 - 98*67*67
let tc1_poly = ((rp[0]/rp[1]-1)*98*98 - (rp[2]/rp[1]-1)*67*67)/det
let tc1_nd = ((rn[0]/rn[1]-1)*98*98 - (rn[2]/rn[1]-1)*67*67)/det
let tc1_pd = ((rq[0]/rq[1]-1)*98*98 - (rq[2]/rq[1]-1)*67*67)/det
echo "tc1_xhigh_po_sim = $&tc1_poly"
echo "tc1_generic_nd_sim = $&tc1_nd"
echo "tc1_pd_card_sim = $&tc1_pd"

* cancel the first-order slope with the card TCs
let tp = -2.47e-3
let tn = 1.422e-3
let tq = 1.259e-3
let share_nd_only = -tp/(tn - tp)
let share_pd_only = -tp/(tq - tp)
let share_two_300k = 100e3/300e3 + 100e3/300e3
echo "diffusion_share_nd_only = $&share_nd_only"
echo "diffusion_share_pd_only = $&share_pd_only"
echo "diffusion_share_two_300k_full_on = $&share_two_300k"

* solve the three-point trim at -30, 43 and 115 C with card TCs
let tt = vector(3)
let tt[0] = -30
let tt[1] = 43
let tt[2] = 115
let gp = (1 + tp*(27-25) + 2.7e-6*(27-25)^2)/(1 + tp*(tt-25) + 2.7e-6*(tt-25)^2)
let gn = (1 + tn*(27-30) + 6.569e-7*(27-30)^2)/(1 + tn*(tt-30) + 6.569e-7*(tt-30)^2)
let gq = (1 + tq*(27-30) + 2.204e-6*(27-30)^2)/(1 + tq*(tt-30) + 2.204e-6*(tt-30)^2)
let d0 = gp[0]*(gn[1]*gq[2]-gn[2]*gq[1]) - gn[0]*(gp[1]*gq[2]-gp[2]*gq[1]) + gq[0]*(gp[1]*gn[2]-gp[2]*gn[1])
let d1 = 1*(gn[1]*gq[2]-gn[2]*gq[1]) - gn[0]*(1*gq[2]-1*gq[1]) + gq[0]*(1*gn[2]-1*gn[1])
let d2 = gp[0]*(1*gq[2]-1*gq[1]) - 1*(gp[1]*gq[2]-gp[2]*gq[1]) + gq[0]*(gp[1]*1-gp[2]*1)
let d3 = gp[0]*(gn[1]*1-gn[2]*1) - gn[0]*(gp[1]*1-gp[2]*1) + 1*(gp[1]*gn[2]-gp[2]*gn[1])
let share_poly = d1/d0
let share_nd = d2/d0
let share_pd = d3/d0
let alpha_nd_300k = 3*share_nd
let alpha_pd_300k = 3*share_pd
echo "trim_share_poly = $&share_poly"
echo "trim_share_nd = $&share_nd"
echo "trim_share_pd = $&share_pd"
echo "trim_alpha_nd_300k = $&alpha_nd_300k"
echo "trim_alpha_pd_300k = $&alpha_pd_300k"
quit
.endc
.end
