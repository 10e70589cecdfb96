* capsense_amp op bench: supply and stage currents, stage-1 offset, sensing nodes
*
* The corner lines give tt for a run by hand. scripts/bench_capsense.py
* replaces them with the sign-off header and starts the op from a temperature
* sweep of the same circuit, because a plain op can end on a false point.
*
* Devices of an extracted netlist are renumbered, so the stage-1 current is
* read from copies of the tail devices held at the DUT's own terminal voltages.
*
* offset_mv is left out while OUTP and OUTN are undriven, because their
* difference would read as a perfect zero. Its row stays unmeasured.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/netlists/capsense_amp.spice
.include common.inc

* stage-1 tail copies
ETAIL  tail_d  0 xdut.tail  0 1
EVBN   tail_g  0 xdut.vbn   0 1
ECTAIL ctail_d 0 xdut.ctail 0 1
ETUNE  tune_d  0 xdut.ttail 0 1
XTAIL  tail_d  tail_g 0 0 sg13_lv_nmos w=4.8u l=2u ng=2 m=25
XCTAIL ctail_d tail_g 0 0 sg13_lv_nmos w=4.8u l=2u ng=2 m=1
XTUNE  tune_d  vtune  0 0 sg13_lv_nmos w=4.8u l=2u ng=2 m=2

.control
set num_threads=1
set numdgt=8
op

* currents
let idd_ua = -(i(VDD) + i(VIB)) * 1e6
let stage1_ua = -(i(ETAIL) + i(ECTAIL) + i(ETUNE)) * 1e6
let bias_ua = idd_ua - stage1_ua
print idd_ua stage1_ua bias_ua

* stage-1 offset
let stage1_offset_mv = (v(xdut.s1p) - v(xdut.s1n)) * 1e3
print stage1_offset_mv

* sensing nodes
let sense_cm_v = (v(inp) + v(inn)) / 2
let sense_cm_error_mv = (sense_cm_v - v(xdut.vtgt)) * 1e3
let sense_drop_mv = (v(xdut.a) - sense_cm_v) * 1e3
print sense_cm_v sense_cm_error_mv sense_drop_mv

* levels
let inp_v = v(inp)
let inn_v = v(inn)
let inr_v = v(xdut.inr)
let a_v = v(xdut.a)
let vbp_v = v(xdut.vbp)
let vbn_v = v(xdut.vbn)
let s1p_v = v(xdut.s1p)
let s1n_v = v(xdut.s1n)
print inp_v inn_v inr_v a_v vbp_v vbn_v s1p_v s1n_v
.endc

.end
