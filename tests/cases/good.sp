* runner probe of a divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let vb = v(b)
echo "dancap v_b = $&vb"
.endc
.end
