* rg_caparray

.subckt rg_caparray s1 v1 pr po c2b s2 vh vssa
* 12.855 um square unit: 248.0 fF of area plus 2.06 fF of perimeter is 0.250 pF at tt
.param unit=12.855u

* Cr, 1.5 pF
xcr0 s1 pr cap_cmim w={unit} l={unit}
xcr1 s1 pr cap_cmim w={unit} l={unit}
xcr2 s1 pr cap_cmim w={unit} l={unit}
xcr3 s1 pr cap_cmim w={unit} l={unit}
xcr4 s1 pr cap_cmim w={unit} l={unit}
xcr5 s1 pr cap_cmim w={unit} l={unit}

* Coff, 5.5 pF
xcoff0 s1 po cap_cmim w={unit} l={unit}
xcoff1 s1 po cap_cmim w={unit} l={unit}
xcoff2 s1 po cap_cmim w={unit} l={unit}
xcoff3 s1 po cap_cmim w={unit} l={unit}
xcoff4 s1 po cap_cmim w={unit} l={unit}
xcoff5 s1 po cap_cmim w={unit} l={unit}
xcoff6 s1 po cap_cmim w={unit} l={unit}
xcoff7 s1 po cap_cmim w={unit} l={unit}
xcoff8 s1 po cap_cmim w={unit} l={unit}
xcoff9 s1 po cap_cmim w={unit} l={unit}
xcoff10 s1 po cap_cmim w={unit} l={unit}
xcoff11 s1 po cap_cmim w={unit} l={unit}
xcoff12 s1 po cap_cmim w={unit} l={unit}
xcoff13 s1 po cap_cmim w={unit} l={unit}
xcoff14 s1 po cap_cmim w={unit} l={unit}
xcoff15 s1 po cap_cmim w={unit} l={unit}
xcoff16 s1 po cap_cmim w={unit} l={unit}
xcoff17 s1 po cap_cmim w={unit} l={unit}
xcoff18 s1 po cap_cmim w={unit} l={unit}
xcoff19 s1 po cap_cmim w={unit} l={unit}
xcoff20 s1 po cap_cmim w={unit} l={unit}
xcoff21 s1 po cap_cmim w={unit} l={unit}

* Cf1, 5.0 pF
xcf10 s1 v1 cap_cmim w={unit} l={unit}
xcf11 s1 v1 cap_cmim w={unit} l={unit}
xcf12 s1 v1 cap_cmim w={unit} l={unit}
xcf13 s1 v1 cap_cmim w={unit} l={unit}
xcf14 s1 v1 cap_cmim w={unit} l={unit}
xcf15 s1 v1 cap_cmim w={unit} l={unit}
xcf16 s1 v1 cap_cmim w={unit} l={unit}
xcf17 s1 v1 cap_cmim w={unit} l={unit}
xcf18 s1 v1 cap_cmim w={unit} l={unit}
xcf19 s1 v1 cap_cmim w={unit} l={unit}
xcf110 s1 v1 cap_cmim w={unit} l={unit}
xcf111 s1 v1 cap_cmim w={unit} l={unit}
xcf112 s1 v1 cap_cmim w={unit} l={unit}
xcf113 s1 v1 cap_cmim w={unit} l={unit}
xcf114 s1 v1 cap_cmim w={unit} l={unit}
xcf115 s1 v1 cap_cmim w={unit} l={unit}
xcf116 s1 v1 cap_cmim w={unit} l={unit}
xcf117 s1 v1 cap_cmim w={unit} l={unit}
xcf118 s1 v1 cap_cmim w={unit} l={unit}
xcf119 s1 v1 cap_cmim w={unit} l={unit}

* Cs2, 4.0 pF
xcs20 c2b v1 cap_cmim w={unit} l={unit}
xcs21 c2b v1 cap_cmim w={unit} l={unit}
xcs22 c2b v1 cap_cmim w={unit} l={unit}
xcs23 c2b v1 cap_cmim w={unit} l={unit}
xcs24 c2b v1 cap_cmim w={unit} l={unit}
xcs25 c2b v1 cap_cmim w={unit} l={unit}
xcs26 c2b v1 cap_cmim w={unit} l={unit}
xcs27 c2b v1 cap_cmim w={unit} l={unit}
xcs28 c2b v1 cap_cmim w={unit} l={unit}
xcs29 c2b v1 cap_cmim w={unit} l={unit}
xcs210 c2b v1 cap_cmim w={unit} l={unit}
xcs211 c2b v1 cap_cmim w={unit} l={unit}
xcs212 c2b v1 cap_cmim w={unit} l={unit}
xcs213 c2b v1 cap_cmim w={unit} l={unit}
xcs214 c2b v1 cap_cmim w={unit} l={unit}
xcs215 c2b v1 cap_cmim w={unit} l={unit}

* Cf2, 1.0 pF
xcf20 s2 vh cap_cmim w={unit} l={unit}
xcf21 s2 vh cap_cmim w={unit} l={unit}
xcf22 s2 vh cap_cmim w={unit} l={unit}
xcf23 s2 vh cap_cmim w={unit} l={unit}

* dummies, plates grounded
xdummy0 vssa vssa cap_cmim w={unit} l={unit}
xdummy1 vssa vssa cap_cmim w={unit} l={unit}
xdummy2 vssa vssa cap_cmim w={unit} l={unit}
xdummy3 vssa vssa cap_cmim w={unit} l={unit}

.ends rg_caparray
