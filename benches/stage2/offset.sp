* capsense_path offset bench: raw stage-2 output offset of one mismatch sample at tt
*
* One run is one sample, drawn by the kit's mismatch section from the seed
* below. The seed is set with .options, because set rndseed did not repeat
* the draws in ngspice 45. FBP and FBN sit on VBN, and the other conditions
* are those of the design bench (benches/stage2/path.sp). A plain op of the
* path falls back from Newton's method, so the study
* kotori_cells/design/stage2_offset.py runs a temperature sweep from 125 C
* under the same header and seed and starts this op from its voltages. It
* replaces the include and the seed. The hand figures are read from a run
* with the nominal section mos_tt.

.include ../../build/netlists/capsense_path.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.options seed=1

XDUT vdd 0 inp inn calp caln vtune ibias outp outn capsense_path
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 dc 0 ac 1
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCM   cm 0 v=(v(inp)+v(inn))/2
ECP   calp cm 0 0 0
ECN   caln cm 0 0 0
VTUNE vtune 0 0
CLP   outp 0 0.5p
CLN   outn 0 0.5p

* abstol stays at its default, because 1e-15 A kept the op from converging at
* 125 C; itl1 lets the slow corners converge by Newton from the sweep
.options gmin=1e-15 reltol=1e-5 itl1=1000

.control
set num_threads=1
set numdgt=8
op

* offsets in mV
let stage2_offset_mv = (v(outp) - v(outn)) * 1e3
let stage1_offset_mv = (v(xdut.s1p) - v(xdut.s1n)) * 1e3
let input2_offset_mv = (v(xdut.s2p) - v(xdut.s2n)) * 1e3
print stage2_offset_mv stage1_offset_mv input2_offset_mv

* levels in V
let v_inp = v(inp)
let v_a = v(xdut.a)
let v_s2p = v(xdut.s2p)
let v_s2n = v(xdut.s2n)
let v_outp = v(outp)
let v_outn = v(outn)
let v_vt2 = v(xdut.vt2)
print v_inp v_a v_s2p v_s2n v_outp v_outn v_vt2

* hand figures of the p side in S and A
let hand_input_gm = @n.xdut.xmp_in2_p.nsg13_lv_pmos[gm]
let hand_input_gds = @n.xdut.xmp_in2_p.nsg13_lv_pmos[gds]
let hand_input_ids = abs(@n.xdut.xmp_in2_p.nsg13_lv_pmos[ids])
let hand_sink_gm = @n.xdut.xmn_sink2_p.nsg13_lv_nmos[gm]
let hand_sink_gds = @n.xdut.xmn_sink2_p.nsg13_lv_nmos[gds]
let hand_sink_ids = abs(@n.xdut.xmn_sink2_p.nsg13_lv_nmos[ids])
let hand_feedback_gm = @n.xdut.xmn_fb_p.nsg13_lv_nmos[gm]
let hand_feedback_gds = @n.xdut.xmn_fb_p.nsg13_lv_nmos[gds]
let hand_feedback_ids = abs(@n.xdut.xmn_fb_p.nsg13_lv_nmos[ids])
let hand_cascode_gm = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gm]
let hand_cascode_gmb = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gmb]
let hand_cascode_gds = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gds]
let hand_cascode_ids = abs(@n.xdut.xmn_cas2_p.nsg13_lv_nmos[ids])
let hand_source_gm = @n.xdut.xmp_source2_p.nsg13_lv_pmos[gm]
let hand_source_gds = @n.xdut.xmp_source2_p.nsg13_lv_pmos[gds]
let hand_source_ids = abs(@n.xdut.xmp_source2_p.nsg13_lv_pmos[ids])
let hand_load_r = @n.xdut.xload_resistor.xr1.nr1[r_ac]
print hand_input_gm hand_input_gds hand_input_ids hand_sink_gm hand_sink_gds hand_sink_ids
print hand_feedback_gm hand_feedback_gds hand_feedback_ids hand_cascode_gm hand_cascode_gmb
print hand_cascode_gds hand_cascode_ids hand_source_gm hand_source_gds hand_source_ids hand_load_r

* stage-2 gain at 100 kHz, where the coupling and the output pole leave it flat
ac lin 1 100k 100k
let hand_gain = real((v(outp) - v(outn)) / (v(xdut.s2p) - v(xdut.s2n)))
print hand_gain
.endc

.end
