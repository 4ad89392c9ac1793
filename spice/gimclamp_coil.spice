.subckt gimclamp_coil A B l=1n q=10 cp=10f
* Model of an undrawn spiral. The series loss runs at the circuit temperature, so it is noisy.
l1 A loss {l}
r1 loss B {15.331e9*l/q}  ; omega at 2.44 GHz times l over q
c1 A B {cp}               ; interwinding capacitance, sets the self-resonance
.ends gimclamp_coil
