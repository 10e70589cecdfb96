* capsense_path power-up bench: stage-2 nodes settling from VDD = 0
*
* The op gives the settled levels. The transient starts from its own op at
* VDD = 0 while VDD, the IBIAS supply and its current ramp from 0 in 1 us.
* IIB ramps with its supply because a fixed 10 uA would lift IBIAS to about
* 5 V at VDD = 0, and that op does not converge by Newton at ss_cold.
*
* The run is not started with uic. Its first step from all nodes at 0 V
* swings internal nodes by about 1 V within a picosecond (VBPR to -1 V), a
* kick that no supply ramp gives. It covers the 16 ms that the stage-1
* sensing nodes take at ss_cold, so a drift of stage 2 while they settle is
* seen.
*
* The study runs the op section with a start from a temperature sweep and
* the power-up section on its own, since a nodeset at the settled levels
* keeps the op at VDD = 0 from converging by Newton. It also replaces the
* corner lines and rewrites the tran line with its own stop time and a fixed
* maximum step. The other conditions are those of the design bench.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/netlists/capsense_path.spice

* device under test, tuning pair off
XDUT  vdd 0 inp inn calp caln vtune ibias outp outn capsense_path
VDD   vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VIB   vib 0 dc {vdd} pwl(0 0 1u {vdd})
IIB   vib ibias dc 10u pwl(0 0 1u 10u)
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

* settled levels in V
let op_s2p_v = v(xdut.s2p)
let op_s2n_v = v(xdut.s2n)
let op_vt2_v = v(xdut.vt2)
let op_vgr_v = v(xdut.vgr)
let op_cs_v = v(xdut.cs)
let op_fp_v = v(xdut.fp)
let op_fn_v = v(xdut.fn)
let op_outp_v = v(outp)
let op_outn_v = v(outn)
let op_vbp2_v = v(xdut.vbp2)
let op_vmid_v = v(xdut.vmid)
let op_vbpr_v = v(xdut.vbpr)
print op_s2p_v op_s2n_v op_vt2_v op_vgr_v op_cs_v op_fp_v
print op_outp_v op_outn_v op_vbp2_v op_vmid_v op_vbpr_v op_fn_v

* power-up from VDD = 0
tran 4u 40m 0 4u
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata powerup.txt v(xdut.s2p) v(xdut.s2n) v(xdut.vt2) v(xdut.vgr) v(xdut.cs) v(xdut.fp) v(xdut.fn) v(outp) v(outn) v(xdut.vbp2) v(xdut.vmid) v(xdut.vbpr)
.endc

.end
