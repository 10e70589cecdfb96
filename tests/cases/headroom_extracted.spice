* capsense_amp, extracted by Magic (a cut-down case for the headroom tests)
.subckt capsense_amp VDD VSS INP INN CALP CALN VTUNE IBIAS OUTP OUTN
X0 tail__label5xt23 vbn__label4xt29 VSS__label0xt252 VSS__label0xt221 sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=2u
X1 VSS__label0xt1 vbn__label4xt2 tail__label5xt7 VSS__label0xt238 sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=2u
X2 xinput_pair_xa__a_51382_884t13 INP__label20xt14 tail__label5xt28 VSS__label0xt149 sg13_lv_nmos ad=0.35p pd=2.2u as=0.35p ps=2.2u w=1.84u l=0.5u
X3 tail__label5xt41 VSS__label0xt78 tail__label5xt41 VSS__label0xt79 sg13_lv_nmos ad=0.35p pd=2.2u as=0 ps=0 w=1.84u l=0.5u
X4 s1p__label22xt11 vbp__label25xt6 VDD__label33xt108 VDD__label33xt16 sg13_lv_pmos ad=1.1p pd=6.17u as=1.1p ps=6.17u w=5.79u l=2u
R0 tail__label5xt23 tail 0.5
.ends
