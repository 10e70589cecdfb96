* ==============================================================================
* common.inc    testbench conditions of capsense_amp
* ==============================================================================

.param vtune=0

* device under test
XDUT vdd 0 inp inn calp caln vtune ibias outp outn capsense_amp

* supply and bias reference
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u

* bridge, small-signal equivalent of the four arms
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 dc 0 ac 1
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5

* calibration inputs at the input common-mode level, tuning pair off
BCM   cm 0 v=(v(inp)+v(inn))/2
VCD   cd 0 dc 0 ac 0
ECP   calp cm cd 0 0.5
ECN   caln cm cd 0 -0.5
VTUNE vtune 0 {vtune}

* output load
COP   outp 0 0.5p
CON   outn 0 0.5p

* The outputs are undriven until stage 2 exists, and a node held only by
* capacitors leaves the op singular. 1 TOhm to VSS gives each a DC path and
* loads a driven output by less than a part in a million.
ROP   outp 0 1T
RON   outn 0 1T

* abstol stays at its default, because 1e-15 A kept the op of the whole
* path from converging at 125 C; itl1 lets the slow corners converge by Newton
.options gmin=1e-15 reltol=1e-5 itl1=1000
