.subckt gimclamp_coil A B SUB l=1n q=10 cp=10f csub=10f
* Model of an undrawn spiral. Every loss runs at the circuit temperature, so it is noisy.

* LOSS AT 2.44 GHZ
* q is the coil's own Q at 2.44 GHz, seen from one end with the other end and the substrate
* grounded, interwinding and substrate capacitance included. The series resistance rs that
* gives it solves k rs^2 + q rs + k x^2 - x = 0, where x is the reactance of l and k collects
* the shunt susceptance and q times the substrate conductance at that end.
.param w0 = 1.533097e10                     ; 2 pi 2.44 GHz
.param x = {w0*l}
.param csub_end = {csub/2}
.param rsub = {10p/csub_end}                 ; 10 ps under the coil, corner near 16 GHz
.param wcr = {w0*csub_end*rsub}
.param gsub = {w0*csub_end*wcr/(1 + wcr*wcr)}
.param bsub = {w0*csub_end/(1 + wcr*wcr)}
.param k = {w0*cp + bsub + q*gsub}
.param rs = {2*(x - k*x*x)/(q + sqrt(q*q - 4*k*(k*x*x - x)))}

* SKIN EFFECT
* The series resistance is rdc plus two R-L sections whose corners, 1.2 and 6 GHz, bracket the
* band. Metal 3 um thick is about 1.7 skin depths at 2.44 GHz, so rs is set at 2.2 times rdc
* there and rises to about 3.7 times rdc at 10 GHz. Below 1 GHz the loss falls towards rdc,
* where a fixed resistance would overstate it.
.param x1 = {2.44/1.2}
.param x2 = {2.44/6}
.param r1 = {0.507*rs}
.param r2 = {1.0*rs}
.param rdc = {rs*(1 - 0.507*x1*x1/(1 + x1*x1) - x2*x2/(1 + x2*x2))}
.param l1 = {r1/7.539822e9}
.param l2 = {r2/3.769911e10}
.param xsections = {rs*(0.507*x1/(1 + x1*x1) + x2/(1 + x2*x2))}
.param lmain = {l - xsections/w0}             ; the sections' reactance is part of l at 2.44 GHz

* SERIES BRANCH
lmain A n1 {lmain}
rsection1 n1 n2 {r1}
lsection1 n1 n2 {l1}
rsection2 n2 n3 {r2}
lsection2 n2 n3 {l2}
rdc n3 B {rdc}
cwinding A B {cp}                             ; interwinding capacitance, sets the self-resonance

* SUBSTRATE
* Oxide capacitance under the turns, half at each end, through the substrate's resistance.
csub_a A sub_a {csub_end}
rsub_a sub_a SUB {rsub}
csub_b B sub_b {csub_end}
rsub_b sub_b SUB {rsub}
.ends gimclamp_coil
