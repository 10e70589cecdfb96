* capsense_path_fbx window bench: stage-2 headroom and path gain at one level of the DC feedback gates
*
* FBP and FBN share the port FBX, driven by VFBX at the level fbx. The other
* conditions are those of the design bench (benches/stage2/path.sp). A plain
* op of the path falls back from Newton's method, so the study
* kotori_cells/design/stage2_offset.py starts the op with the gates on VBN
* from a temperature sweep and each further level from the op of the level
* before. It replaces the include, the model lines and the level.

.include ../../build/netlists/capsense_path_fbx.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.param fbx=0.4

XDUT vdd 0 inp inn calp caln vtune ibias outp outn fbx capsense_path_fbx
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
VFBX  fbx 0 {fbx}

* abstol stays at its default, because 1e-15 A kept the op from converging at
* 125 C; itl1 lets the slow corners converge by Newton from the sweep
.options gmin=1e-15 reltol=1e-5 itl1=1000

.control
set num_threads=1
set numdgt=8
op

* levels in V
let v_inp = v(inp)
let v_a = v(xdut.a)
let v_s2p = v(xdut.s2p)
let v_s2n = v(xdut.s2n)
let v_outp = v(outp)
let v_outn = v(outn)
let v_vt2 = v(xdut.vt2)
let v_vbn = v(xdut.vbn)
let v_fbx = v(fbx)
let v_fp = v(xdut.fp)
let v_fn = v(xdut.fn)
print v_inp v_a v_s2p v_s2n v_outp v_outn v_vt2 v_vbn v_fbx v_fp v_fn

* folding currents in uA and feedback small-signal figures
let sink2_ua = abs(@n.xdut.xmn_sink2_p.nsg13_lv_nmos[ids]) * 1e6
let feedback_ua = abs(@n.xdut.xmn_fb_p.nsg13_lv_nmos[ids]) * 1e6
let cascode2_ua = abs(@n.xdut.xmn_cas2_p.nsg13_lv_nmos[ids]) * 1e6
let gm_fb_us = @n.xdut.xmn_fb_p.nsg13_lv_nmos[gm] * 1e6
let gds_fb_us = @n.xdut.xmn_fb_p.nsg13_lv_nmos[gds] * 1e6
let r_load_kohm = @n.xdut.xload_resistor.xr1.nr1[r_ac] / 1e3
print sink2_ua feedback_ua cascode2_ua gm_fb_us gds_fb_us r_load_kohm

* headroom in mV, |VDS| less VDSAT of every stacked device of stage 2 and its bias
let headroom_mp_tail2 = (abs(@n.xdut.xmp_tail2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_tail2.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_in2_p = (abs(@n.xdut.xmp_in2_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_in2_p.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_sink2_p = (abs(@n.xdut.xmn_sink2_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_sink2_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_fb_p = (abs(@n.xdut.xmn_fb_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_fb_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cas2_p = (abs(@n.xdut.xmn_cas2_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cas2_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_source2_p = (abs(@n.xdut.xmp_source2_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_source2_p.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_in2_n = (abs(@n.xdut.xmp_in2_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_in2_n.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_sink2_n = (abs(@n.xdut.xmn_sink2_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_sink2_n.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_fb_n = (abs(@n.xdut.xmn_fb_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_fb_n.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cas2_n = (abs(@n.xdut.xmn_cas2_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cas2_n.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_source2_n = (abs(@n.xdut.xmp_source2_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_source2_n.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_cm2_tail = (abs(@n.xdut.xmn_cm2_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm2_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm2_sense = (abs(@n.xdut.xmn_cm2_sense.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm2_sense.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm2_ref = (abs(@n.xdut.xmn_cm2_ref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm2_ref.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_cm2_out = (abs(@n.xdut.xmp_cm2_out.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_cm2_out.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_cm2_rout = (abs(@n.xdut.xmp_cm2_rout.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_cm2_rout.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_cm2_mout = (abs(@n.xdut.xmn_cm2_mout.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm2_mout.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_rin2_copy = (abs(@n.xdut.xmp_rin2_copy.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_rin2_copy.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_rin2_return = (abs(@n.xdut.xmp_rin2_return.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_rin2_return.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_rin2_sink = (abs(@n.xdut.xmn_rin2_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_rin2_sink.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_out_sink = (abs(@n.xdut.xmn_out_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_out_sink.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_level2_source = (abs(@n.xdut.xmp_level2_source.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_level2_source.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_ref_k = (abs(@n.xdut.xmp_ref_k.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_ref_k.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_ref_top_a = (abs(@n.xdut.xmn_ref_top_a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_ref_top_a.nsg13_lv_nmos[vdss])) * 1e3
print headroom_mp_tail2 headroom_mp_in2_p headroom_mn_sink2_p headroom_mn_fb_p headroom_mn_cas2_p headroom_mp_source2_p
print headroom_mp_in2_n headroom_mn_sink2_n headroom_mn_fb_n headroom_mn_cas2_n headroom_mp_source2_n headroom_mn_cm2_tail
print headroom_mn_cm2_sense headroom_mn_cm2_ref headroom_mp_cm2_out headroom_mp_cm2_rout headroom_mn_cm2_mout headroom_mp_rin2_copy
print headroom_mp_rin2_return headroom_mn_rin2_sink headroom_mn_out_sink headroom_mp_level2_source headroom_mp_ref_k headroom_mn_ref_top_a

* gain at 1 MHz
ac lin 1 1meg 1meg
let gain_1m_db = db(v(outp) - v(outn))
let stage2_db = db((v(outp) - v(outn)) / (v(xdut.s2p) - v(xdut.s2n)))
print gain_1m_db stage2_db
.endc

.end
