* capsense_stage1 power-up bench: bias nets settling from VDD = 0
*
* VDD and the IBIAS supply ramp from 0 to {vdd} in 1 us, and every node
* starts at 0 V (uic). The tran line is rewritten for each run with its stop
* time and a fixed maximum step. The stage netlist is the loop bench's, with
* every loop closed, and the other conditions are those of the design bench.

.include capsense_stage1_loops.spice

XDUT vdd 0 inp inn calp caln vtune ibias s1p s1n a inr servo_gate vbp load_gate reference_gate capsense_stage1
VDD   vdd 0 pwl(0 0 1u {vdd})
VIB   vib 0 pwl(0 0 1u {vdd})
IIB   vib ibias 10u
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 0
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCAL  calp 0 v=(v(inp)+v(inn))/2
VCALN caln calp 0
VTUNE vtune 0 0

VSERVO     servo_gate inr 0
VLOAD      load_gate vbp 0
VREFERENCE reference_gate ibias 0

* The default reltol of 1e-3 allows about 1 mV of error on these nodes, as
* much as the settling band, so it is tightened.
.options gmin=1e-15 reltol=1e-4

.control
set num_threads=1
tran 1u 10m 0 1u uic
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata powerup.txt v(inp) v(inn) v(a) v(vbp) v(xdut.vcn) v(xdut.vbn) v(s1p) v(s1n)
.endc

.end
