P-diffusion resistor DC quantization
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param len=100

* compare the kit subcircuit with its own body card at the same size
Vkit   kit 0 0.1
Xkit   kit 0 well sky130_fd_pr__res_generic_pd w=0.42 l={len}
Vcard  card 0 0.1
Rcard  card 0 rpdiff w=0.42 l={len}
Vwell  well 0 1.8

.control
set num_threads=1

* sweep the length in small steps
foreach len 100 101 102 103 104
  alterparam len=$len
  reset
  op
  let r_kit = -0.1/i(Vkit)
  let r_card = -0.1/i(Vcard)
  echo "len = $len"
  echo "r_pd_kit = $&r_kit"
  echo "r_pd_card = $&r_card"
end

* clear the series resistance of both body diodes and repeat the last point
altermod xkit.xd0:diodeint rs=0
altermod xkit.xd1:diodeint rs=0
op
let r_kit = -0.1/i(Vkit)
echo "r_pd_kit_rs0 = $&r_kit"
quit
.endc
.end
