* capsense_amp ac bench: stage-1 and whole-amplifier gain from the bridge
*
* The corner lines give tt for a run by hand. scripts/bench_capsense.py
* replaces them with the sign-off header and starts the op from a temperature
* sweep of the same circuit, because a plain op can end on a false point.
*
* VBR carries 1 V of open-circuit bridge voltage, and index 9 of the sweep is
* 1 MHz. The sense figures are printed and never stop the run.
*
* Whole-amplifier figures are taken with meas, so that a zero gain fails the
* measure instead of raising a db() error that voids the run. The flatness
* and sense_out are taken only while the gain at 1 MHz exceeds unity, because
* parasitic coupling onto undriven outputs gives about -180 dB, whose
* flatness would read as met. Below unity the scale of the flatness vector is
* zero, and vdb(at_1m) never crosses 0 dB, so those measures fail.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/netlists/capsense_amp.spice
.include common.inc

.control
set num_threads=1
set numdgt=8
op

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

ac lin 20 100k 2meg

* stage 1
let stage1 = (v(xdut.s1p) - v(xdut.s1n)) / (v(inp) - v(inn))
let stage1_gain_db = db(stage1[9])
let sense_stage1 = real(stage1[9])
print stage1_gain_db sense_stage1

* whole amplifier
let out = v(outp) - v(outn)
let driven = mag(out[9]) gt 1
let relative = out * driven / (mag(out[9]) + 1 - driven)
let at_1m = driven * frequency / 1e6
meas ac gain_1m_db find vdb(out) at=1e6
meas ac flat_100k_db find vdb(relative) at=1e5
meas ac flat_2m_db find vdb(relative) at=2e6
meas ac sense_out find vr(out) when vdb(at_1m)=0
.endc

.end
