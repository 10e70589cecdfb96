* capsense_path design bench: operating point, gain, flatness and noise of the whole path
*
* The bridge is its small-signal equivalent, half the open-circuit voltage
* behind 400 fF on each sensing node, so gain_1m_db and noise_1m_nv are
* referred to the open-circuit bridge voltage. CALP and CALN sit at the
* input common-mode level. The study script replaces the include and the
* parameter line.

.include ../../build/netlists/capsense_path.spice
.param vtune=0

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
VTUNE vtune 0 {vtune}
CLP   outp 0 0.5p
CLN   outn 0 0.5p

* abstol stays at its default, because 1e-15 A kept the op from converging at
* 125 C; itl1 lets the slow corners converge by Newton from the sweep
.options gmin=1e-15 reltol=1e-5 itl1=1000

.control
set num_threads=1
set numdgt=8
op

* currents in uA
let idd_ua = -(i(VDD) + i(VIB)) * 1e6
let stage1_ua = (@n.xdut.xmn_tail.nsg13_lv_nmos[ids] + @n.xdut.xmn_cm_tail.nsg13_lv_nmos[ids] + @n.xdut.xmn_tune_tail.nsg13_lv_nmos[ids]) * 1e6
let stage2_ua = (abs(@n.xdut.xmp_tail2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp_source2_p.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp_source2_n.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp_cm2_diode.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp_cm2_out.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp_cm2_rdiode.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmp_cm2_rout.nsg13_lv_pmos[ids])) * 1e6
let tail2_ua = abs(@n.xdut.xmp_tail2.nsg13_lv_pmos[ids]) * 1e6
let replica2_ua = abs(@n.xdut.xmn_rin2_replica.nsg13_lv_nmos[ids]) * 1e6
let return2_ua = abs(@n.xdut.xmn_rin2_sink.nsg13_lv_nmos[ids]) * 1e6
let cascode2_ua = abs(@n.xdut.xmn_cas2_p.nsg13_lv_nmos[ids]) * 1e6
let sink2_ua = abs(@n.xdut.xmn_sink2_p.nsg13_lv_nmos[ids]) * 1e6
let feedback_ua = abs(@n.xdut.xmn_fb_p.nsg13_lv_nmos[ids]) * 1e6
let branch_a_ua = abs(@n.xdut.xmp_ref_unit.nsg13_lv_pmos[ids]) * 1e6
let branch_b_ua = abs(@n.xdut.xmp_ref_k.nsg13_lv_pmos[ids]) * 1e6
let startup_ua = abs(@n.xdut.xmn_startup_switch.nsg13_lv_nmos[ids]) * 1e6
print idd_ua stage1_ua stage2_ua tail2_ua replica2_ua return2_ua cascode2_ua sink2_ua feedback_ua branch_a_ua branch_b_ua startup_ua

* levels in V
let v_inp = v(inp)
let v_a = v(xdut.a)
let v_s1p = v(xdut.s1p)
let v_s2p = v(xdut.s2p)
let v_s2n = v(xdut.s2n)
let v_vt2 = v(xdut.vt2)
let v_vgr = v(xdut.vgr)
let v_cs = v(xdut.cs)
let v_fp = v(xdut.fp)
let v_outp = v(outp)
let v_outn = v(outn)
let v_vcm2 = v(xdut.vcm2)
let v_vbn = v(xdut.vbn)
print v_inp v_a v_s1p v_s2p v_s2n v_vt2 v_vgr v_cs v_fp v_outp v_outn v_vcm2 v_vbn

* input resistors: each a chain of six units at VDS near zero, so its
* resistance is the sum of the units' 1/gds
let r_in2_mohm = (1 / @n.xdut.xmn_rin2_p1.nsg13_lv_nmos[gds] + 1 / @n.xdut.xmn_rin2_p2.nsg13_lv_nmos[gds] + 1 / @n.xdut.xmn_rin2_p3.nsg13_lv_nmos[gds] + 1 / @n.xdut.xmn_rin2_p4.nsg13_lv_nmos[gds] + 1 / @n.xdut.xmn_rin2_p5.nsg13_lv_nmos[gds] + 1 / @n.xdut.xmn_rin2_p6.nsg13_lv_nmos[gds]) / 1e6
let s2p_vt2_mv = (v(xdut.s2p) - v(xdut.vt2)) * 1e3
let s2n_vt2_mv = (v(xdut.s2n) - v(xdut.vt2)) * 1e3
let c_couple_ff = @c.xdut.xc_couple_p.c1[capacitance] * 1e15
let c_gate2_ff = (@n.xdut.xmp_in2_p.nsg13_lv_pmos[cgg] + @n.xdut.xmp_in2_p.nsg13_lv_pmos[cgsol] + @n.xdut.xmp_in2_p.nsg13_lv_pmos[cgdol]) * 1e15
print r_in2_mohm s2p_vt2_mv s2n_vt2_mv c_couple_ff c_gate2_ff

* small-signal parameters of stage 2 in uS
let gm_in2_us = @n.xdut.xmp_in2_p.nsg13_lv_pmos[gm] * 1e6
let gds_in2_us = @n.xdut.xmp_in2_p.nsg13_lv_pmos[gds] * 1e6
let gm_cas2_us = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gm] * 1e6
let gmb_cas2_us = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gmb] * 1e6
let gds_cas2_us = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gds] * 1e6
let gds_sink2_us = @n.xdut.xmn_sink2_p.nsg13_lv_nmos[gds] * 1e6
let gds_fb_us = @n.xdut.xmn_fb_p.nsg13_lv_nmos[gds] * 1e6
let gds_source2_us = @n.xdut.xmp_source2_p.nsg13_lv_pmos[gds] * 1e6
let gm_fb_us = @n.xdut.xmn_fb_p.nsg13_lv_nmos[gm] * 1e6
let gm_ref_us = @n.xdut.xmp_ref_unit.nsg13_lv_pmos[gm] * 1e6
let r_load_kohm = @n.xdut.xload_resistor.xr1.nr1[r_ac] / 1e3
print gm_in2_us gds_in2_us gm_cas2_us gmb_cas2_us gds_cas2_us gds_sink2_us gds_fb_us gds_source2_us gm_fb_us gm_ref_us
print r_load_kohm

* headroom in mV, |VDS| less VDSAT of every stacked device of stage 2 and its
* bias; diode-connected devices sit at VDS = VGS and are left out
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
print headroom_mn_cm2_sense headroom_mn_cm2_ref headroom_mp_cm2_out headroom_mp_cm2_rout headroom_mn_cm2_mout
print headroom_mp_rin2_copy headroom_mp_rin2_return
print headroom_mn_rin2_sink headroom_mn_out_sink headroom_mp_level2_source
print headroom_mp_ref_k headroom_mn_ref_top_a

* gain at 100 kHz to 2 MHz, point 9 at 1 MHz
ac lin 20 100k 2meg
let path = v(outp) - v(outn)
let bridge = v(inp) - v(inn)
let first = v(xdut.s1p) - v(xdut.s1n)
let second = v(xdut.s2p) - v(xdut.s2n)
let gain_1m_db = db(path[9])
let flat_100k_db = db(path[0]) - db(path[9])
let flat_2m_db = db(path[19]) - db(path[9])
let bridge_db = db(bridge[9])
let stage1_db = db(first[9] / bridge[9])
let coupling_db = db(second[9] / first[9])
let stage2_db = db(path[9] / second[9])
let stage2_100k_db = db(path[0] / second[0])
let sense_stage1 = real(first[9] / bridge[9])
let sense_out = real(path[9])
print gain_1m_db flat_100k_db flat_2m_db bridge_db stage1_db coupling_db stage2_db stage2_100k_db sense_stage1 sense_out

* high-pass corner: the frequency below 1 MHz where the gain is 3 dB down
ac dec 40 100 1meg
let low = db(v(outp) - v(outn))
let edge_db = low[length(low) - 1] - 3
meas ac highpass_hz when low=edge_db rise=1

* noise at 1 MHz referred to the bridge voltage
noise v(outp, outn) VBR lin 1 1e6 1e6 1
let noise_1m_nv = inoise_spectrum * 1e9
print noise_1m_nv
.endc

.end
