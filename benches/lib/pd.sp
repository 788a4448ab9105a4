* BENCH PHOTODIODE
* Photocurrent leaves the cathode (the TIA input). Peak current ipk*light*k, capacitance
* 10 pF at area share 1, dark current 0.05 nA at 27 C and area share 1, doubling every 10 C.
.subckt pd K A P a=1 k=1 ipk=0.8u light=1
bphoto K A i = {ipk*light*k} * v(P)
cj K A {10p*a}
bdark K A i = dark(a)
.ends

.func dark(a) {50p*a*pow(2, (temper - 27)/10)}

* RAISED-COSINE PATTERNS
* v(P) runs 0 to 1. Each edge is a raised cosine a quarter period long, so the
* light sits above half its peak for exactly half of every period. A clock pattern is
* dark before its delay, which leaves the benches a dark instant for the state check.
.func rcos(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(3.14159265358979*x))}

.subckt clockpattern P rate=25k delay=0
bpattern P 0 v = time < delay ? 0 : rcos(4*((time - delay)*rate - floor((time - delay)*rate)))
+ - rcos(4*((time - delay)*rate - floor((time - delay)*rate)) - 2)
.ends

* CODE PATTERN
* Bit n of code lights element n, which starts n+1 elements after time zero, so the
* first element is dark. Each edge is a raised cosine a quarter element long, centred
* on the boundary between elements.
.func codebit(code, n) {n < 0 ? 0 : floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}

.subckt codepattern P rate=25k delay=0 code=0
bpattern P 0 v = codebit(code, floor((time - delay)*rate + 0.5) - 2)
+ + (codebit(code, floor((time - delay)*rate + 0.5) - 1) - codebit(code, floor((time - delay)*rate + 0.5) - 2))
+ * rcos(4*((time - delay)*rate - floor((time - delay)*rate + 0.5)) + 0.5)
.ends
