* capsense_stage1 mismatch bench: stage-1 offset of one sample at tt
*
* One run is one sample, drawn by the kit's mismatch section from the seed
* below. The seed is set with .options, because set rndseed did not repeat
* the draws in ngspice 45. The conditions are those of the design bench.
* The figure is read at the end of a temperature sweep from 125 C down to
* 27 C, because a plain op of the sensing nodes can settle on a false point
* (kotori_cells/sim.py, settled_nodes). The draws hold over the sweep.

.include ../../build/netlists/capsense_stage1.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.options seed=1

XDUT vdd 0 inp inn calp caln vtune ibias s1p s1n capsense_stage1
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 0
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCAL  calp 0 v=(v(inp)+v(inn))/2
VCALN caln calp 0
VTUNE vtune 0 0

.options gmin=1e-15 abstol=1e-15 reltol=1e-5

.control
set num_threads=1
set numdgt=8
dc temp 125 27 -1
let last = length(v(s1p)) - 1
let stage1_offset_mv = (v(s1p)[last] - v(s1n)[last]) * 1e3
print stage1_offset_mv
.endc

.end
