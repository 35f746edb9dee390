* OUTPUT LOADS
* 1 kOhm to the common mode and 1 pF, with ammeters for the output currents
Vcm vcm 0 0.9
Vmeasp outp loadp 0
Vmeasn outn loadn 0
Rloadp loadp vcm 1k
Rloadn loadn vcm 1k
Cloadp loadp 0 1p
Cloadn loadn 0 1p
