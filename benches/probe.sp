probe of the cell
.param vsg=0.8
vdd vdd 0 {vdd}
vctl vctl 0 {vdd-vsg}
vb biasn 0 0.5
vi inp 0 0.9
vj inn 0 0.9
x1 vdd 0 vctl biasn outp outn a b ringt
.control
op
print v(outp) v(x1.x1.tail)
echo "x = 1"
.endc
.end
