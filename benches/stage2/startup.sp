* capsense_path start-up bench: the constant-gm reference leaving its zero-current state
*
* The op gives the settled currents of the reference's unit branch and of
* the tail. The transient starts from its own op at VDD = 0 while VDD, the
* IBIAS supply and its current ramp from 0 in {ramp}, and records both
* currents. Start-up is judged by the unit branch, because the tail current
* also waits for CS, which follows the input gates as they settle through
* the input resistors. A slow ramp takes away the capacitive kick that can
* start a beta multiplier on a fast edge.
*
* The run is not started with uic. Its first step from all nodes at 0 V
* pulls VBPR to about -1 V within a picosecond, which turns the reference on
* whatever its start-up circuit does. IIB ramps with its supply because a
* fixed 10 uA would lift IBIAS to about 5 V at VDD = 0, and that op does not
* converge by Newton at ss_cold.
*
* The study runs the op section with a start from a temperature sweep and
* the start-up section on its own, since a nodeset at the settled levels
* keeps the op at VDD = 0 from converging by Newton. It also sets the ramp,
* replaces the corner lines and rewrites the tran line with its own stop
* time and a fixed maximum step.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/netlists/capsense_path.spice
.param ramp=1u

* device under test, tuning pair off
XDUT  vdd 0 inp inn calp caln vtune ibias outp outn capsense_path
VDD   vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VIB   vib 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IIB   vib ibias dc 10u pwl(0 0 {ramp} 10u)
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 0
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCM   cm 0 v=(v(inp)+v(inn))/2
ECP   calp cm 0 0 0
ECN   caln cm 0 0 0
VTUNE vtune 0 0
CLP   outp 0 0.5p
CLN   outn 0 0.5p

.options gmin=1e-15 reltol=1e-5 itl1=1000

.control
set num_threads=1
set numdgt=10
op

* settled currents in uA
let op_unit_ua = @n.xdut.xmp_ref_unit.nsg13_lv_pmos[ids] * 1e6
let op_tail2_ua = @n.xdut.xmp_tail2.nsg13_lv_pmos[ids] * 1e6
print op_unit_ua op_tail2_ua

* start-up from VDD = 0
save v(vdd) @n.xdut.xmp_ref_unit.nsg13_lv_pmos[ids] @n.xdut.xmp_tail2.nsg13_lv_pmos[ids]
tran 20n 200u 0 20n
let unit_ua = @n.xdut.xmp_ref_unit.nsg13_lv_pmos[ids] * 1e6
let tail2_ua = @n.xdut.xmp_tail2.nsg13_lv_pmos[ids] * 1e6
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata startup.txt unit_ua tail2_ua v(vdd)
.endc

.end
