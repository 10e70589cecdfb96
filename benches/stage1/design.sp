* capsense_stage1 design bench: operating point, gain and noise at 1 MHz
*
* The bridge is its small-signal equivalent, half the open-circuit voltage
* behind 400 fF on each sensing node, so noise_1m_nv is referred to the
* open-circuit bridge voltage. The gain is the stage alone, v(S1P, S1N) over
* v(INP, INN). CALP and CALN follow the input common-mode level without signal.

.include ../../build/netlists/capsense_stage1.spice

XDUT vdd 0 inp inn calp caln vtune ibias s1p s1n capsense_stage1
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 0 ac 1
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCAL  calp 0 v=(v(inp)+v(inn))/2
VCALN caln calp 0
VTUNE vtune 0 0

.options gmin=1e-15

.control
set num_threads=1
set numdgt=8
op

* currents
let idd_ua = -(i(VDD) + i(VIB)) * 1e6
let i_input_ua = @n.xdut.xmn_in_p.nsg13_lv_nmos[ids] * 1e6
let i_diode_ua = abs(@n.xdut.xmp_diode_p.nsg13_lv_pmos[ids]) * 1e6
let i_source_ua = abs(@n.xdut.xmp_source_p.nsg13_lv_pmos[ids]) * 1e6
let i_tail_ua = @n.xdut.xmn_tail.nsg13_lv_nmos[ids] * 1e6
let i_replica_ua = abs(@n.xdut.xmp_rep.nsg13_lv_pmos[ids]) * 1e6
let i_stage_ua = (@n.xdut.xmn_tail.nsg13_lv_nmos[ids] + @n.xdut.xmn_cm_tail.nsg13_lv_nmos[ids] + @n.xdut.xmn_tune_tail.nsg13_lv_nmos[ids]) * 1e6
print idd_ua i_input_ua i_diode_ua i_source_ua i_tail_ua i_replica_ua i_stage_ua

* levels
let v_inp = v(inp)
let v_drop = v(xdut.vcm) - v(inp)
let v_s1p = v(s1p)
let v_tail = v(xdut.tail)
print v_inp v_drop v_s1p v_tail

* small-signal parameters of the core
let gm_input_us = @n.xdut.xmn_in_p.nsg13_lv_nmos[gm] * 1e6
let gm_diode_us = @n.xdut.xmp_diode_p.nsg13_lv_pmos[gm] * 1e6
let gds_source_us = @n.xdut.xmp_source_p.nsg13_lv_pmos[gds] * 1e6
print gm_input_us gm_diode_us gds_source_us

* headroom in mV, |VDS| less VDSAT of every stacked device
let headroom_mn_tail = (abs(@n.xdut.xmn_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_in_p = (abs(@n.xdut.xmn_in_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_in_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cas_p = (abs(@n.xdut.xmn_cas_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cas_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm_tail = (abs(@n.xdut.xmn_cm_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm_p = (abs(@n.xdut.xmn_cm_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm_ref = (abs(@n.xdut.xmn_cm_ref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm_ref.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_pref = (abs(@n.xdut.xmn_pref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_pref.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_pref_cas = (abs(@n.xdut.xmn_pref_cas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_pref_cas.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_rep = (abs(@n.xdut.xmn_rep.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_rep.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_rep_cas = (abs(@n.xdut.xmn_rep_cas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_rep_cas.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_source_p = (abs(@n.xdut.xmp_source_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_source_p.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_cm_out = (abs(@n.xdut.xmp_cm_out.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_cm_out.nsg13_lv_pmos[vdss])) * 1e3
print headroom_mn_tail headroom_mn_in_p headroom_mn_cas_p headroom_mn_cm_tail headroom_mn_cm_p headroom_mn_cm_ref
print headroom_mn_pref headroom_mn_pref_cas headroom_mn_rep headroom_mn_rep_cas headroom_mp_source_p headroom_mp_cm_out

* gain at 1 MHz
ac lin 1 1e6 1e6
let gain = (v(s1p) - v(s1n)) / (v(inp) - v(inn))
let stage1_gain_db = db(gain)
let stage1_gain_real = real(gain)
print stage1_gain_db stage1_gain_real

* noise at 1 MHz referred to the bridge voltage
noise v(s1p, s1n) VBR lin 1 1e6 1e6
let noise_1m_nv = inoise_spectrum * 1e9
print noise_1m_nv
.endc

.end
