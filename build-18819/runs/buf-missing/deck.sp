* short deck
V1 a 0 1
R1 a 0 1k
.control
op
let x = v(a)
echo "dancap err_1 = $&x"
echo "dancap idd = $&x"
.endc
.end
