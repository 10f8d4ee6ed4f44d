N-diffusion turn-on charge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* size 150 kOhm at w 0.42 um as one device and as ten segments
.param len=546.2
.param seg={len/10}

.subckt nd_chain a b
X1  a  n1 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X2  n1 n2 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X3  n2 n3 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X4  n3 n4 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X5  n4 n5 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X6  n5 n6 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X7  n6 n7 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X8  n7 n8 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X9  n8 n9 0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
X10 n9 b  0 sky130_fd_pr__res_generic_nd w=0.42 l={seg}
.ends

Vdd   vdd 0 1.8

* step a normal path from VSS to V_FB, with a junction-free twin
Vn1   n1 0 pwl(0 0 10n 0 10.1n 0.45)
Xn1   n1 0 0 sky130_fd_pr__res_generic_nd w=0.42 l={len}
Vn10  n10 0 pwl(0 0 10n 0 10.1n 0.45)
Xn10  n10 0 nd_chain
Vnr   nr 0 pwl(0 0 10n 0 10.1n 0.45)
Rnr   nr 0 rndiff w=0.42 l={len}

* step a reversed path from VDD to V_FB, with a junction-free twin
Vr1   r1 0 pwl(0 1.8 10n 1.8 10.1n 0.45)
Xr1   r1 vdd 0 sky130_fd_pr__res_generic_nd w=0.42 l={len}
Vr10  r10 0 pwl(0 1.8 10n 1.8 10.1n 0.45)
Xr10  r10 vdd nd_chain
Vrr   rr 0 pwl(0 1.8 10n 1.8 10.1n 0.45)
Rrr   rr vdd rndiff w=0.42 l={len}

.options reltol=1e-6 abstol=1e-16 chgtol=1e-20

.control
set num_threads=1
tran 10p 260n 0 0.2n

* integrate each source current through the step
meas tran q_n1 integ i(Vn1) from=5n to=255n
meas tran q_n10 integ i(Vn10) from=5n to=255n
meas tran q_nr integ i(Vnr) from=5n to=255n
meas tran q_r1 integ i(Vr1) from=5n to=255n
meas tran q_r10 integ i(Vr10) from=5n to=255n
meas tran q_rr integ i(Vrr) from=5n to=255n
meas tran i_nr avg i(Vnr) from=200n to=255n
meas tran q_n10_short integ i(Vn10) from=5n to=155n
meas tran q_nr_short integ i(Vnr) from=5n to=155n

* subtract the junction-free twin and scale by the SCR charge per period
let q_scr = 0.417e-12*(1.8-0.45)
let word = 0.1
let excess_n1 = q_nr - q_n1
let excess_n10 = q_nr - q_n10
let excess_r1 = q_r1 - q_rr
let excess_r10 = q_r10 - q_rr
let excess_n10_short = q_nr_short - q_n10_short
let ppm_n1 = 1e6*word*excess_n1/q_scr
let ppm_n10 = 1e6*word*excess_n10/q_scr
let ppm_r1 = 1e6*word*excess_r1/q_scr
let ppm_r10 = 1e6*word*excess_r10/q_scr
let r_path = -0.45/i_nr
echo "r_path_ohm = $&r_path"
let q_scr_fc = 1e15*q_scr
echo "q_scr_fc = $&q_scr_fc"
let fc_n1 = 1e15*excess_n1
echo "excess_normal_single_fc = $&fc_n1"
let fc_n10 = 1e15*excess_n10
echo "excess_normal_ten_fc = $&fc_n10"
let fc_r1 = 1e15*excess_r1
echo "excess_reversed_single_fc = $&fc_r1"
let fc_r10 = 1e15*excess_r10
echo "excess_reversed_ten_fc = $&fc_r10"
let fc_n10_short = 1e15*excess_n10_short
echo "excess_normal_ten_150ns_fc = $&fc_n10_short"
echo "ppm_normal_single_word_0p1 = $&ppm_n1"
echo "ppm_normal_ten_word_0p1 = $&ppm_n10"
echo "ppm_reversed_single_word_0p1 = $&ppm_r1"
echo "ppm_reversed_ten_word_0p1 = $&ppm_r10"
quit
.endc
.end
