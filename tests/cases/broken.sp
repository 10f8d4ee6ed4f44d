* runner probe with an unknown model
V1 a 0 1
XM1 a a 0 0 no_such_model W=1 L=0.15
.control
op
echo "dancap v_a = $&v(a)"
.endc
.end
