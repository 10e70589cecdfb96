* capsense_stage1 design bench: operating point, gain and noise at 1 MHz
*
* The bridge is its small-signal equivalent, half the open-circuit voltage
* behind 400 fF on each sensing node, so noise_1m_nv is referred to the
* open-circuit bridge voltage. The gain is the stage alone, v(S1P, S1N) over
* v(INP, INN). CALP and CALN sit at the input common-mode level, with a
* differential calibration source of its own for the tuning gain. The
* parameters are those of the tuning pair off and the input device of the
* sizing; the study script replaces the line to set the tuning gate.

.include ../../build/netlists/capsense_stage1.spice
.param vtune=0 w_input=1.84u l_input=0.5u m_input=20

XDUT vdd 0 inp inn calp caln vtune ibias s1p s1n capsense_stage1
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 dc 0 ac 1
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCM   cm 0 v=(v(inp)+v(inn))/2
VCD   cd 0 dc 0 ac 0
ECP   calp cm cd 0 0.5
ECN   caln cm cd 0 -0.5
VTUNE vtune 0 {vtune}

* copy of one input device at the DUT's own terminal voltages, for its gate current
EIG   ig_g 0 inp 0 1
EID   ig_d 0 xdut.x1n 0 1
EIS   ig_s 0 xdut.tail 0 1
XIG   ig_d ig_g ig_s 0 sg13_lv_nmos w={w_input} l={l_input} ng=1 m={m_input}

.options gmin=1e-15 abstol=1e-15 reltol=1e-5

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
let i_tune_ua = @n.xdut.xmn_tune_tail.nsg13_lv_nmos[ids] * 1e6
let i_replica_ua = abs(@n.xdut.xmp_rep.nsg13_lv_pmos[ids]) * 1e6
let i_stage_ua = (@n.xdut.xmn_tail.nsg13_lv_nmos[ids] + @n.xdut.xmn_cm_tail.nsg13_lv_nmos[ids] + @n.xdut.xmn_tune_tail.nsg13_lv_nmos[ids]) * 1e6
let i_gate_pa = -i(EIG) * 1e12
print idd_ua i_input_ua i_diode_ua i_source_ua i_tail_ua i_tune_ua i_replica_ua i_stage_ua i_gate_pa

* levels
let v_inp = v(inp)
let v_inn = v(inn)
let v_inr = v(xdut.inr)
let v_vtgt = v(xdut.vtgt)
let v_a = v(xdut.a)
let v_drop = v(xdut.a) - v(inp)
let v_s1p = v(s1p)
let v_vref = v(xdut.vref)
let v_tail = v(xdut.tail)
let v_x1n = v(xdut.x1n)
let v_vcn = v(xdut.vcn)
let v_vbp = v(xdut.vbp)
let v_vbn = v(xdut.vbn)
print v_inp v_inn v_inr v_vtgt v_a v_drop v_s1p v_vref v_tail v_x1n v_vcn v_vbp v_vbn

* small-signal parameters of the core
let gm_input_us = @n.xdut.xmn_in_p.nsg13_lv_nmos[gm] * 1e6
let gm_diode_us = @n.xdut.xmp_diode_p.nsg13_lv_pmos[gm] * 1e6
let gds_source_us = @n.xdut.xmp_source_p.nsg13_lv_pmos[gds] * 1e6
print gm_input_us gm_diode_us gds_source_us

* headroom in mV, |VDS| less VDSAT of every stacked device
let headroom_mn_tail = (abs(@n.xdut.xmn_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_in_p = (abs(@n.xdut.xmn_in_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_in_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cas_p = (abs(@n.xdut.xmn_cas_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cas_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_source_p = (abs(@n.xdut.xmp_source_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_source_p.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_tune_tail = (abs(@n.xdut.xmn_tune_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_tune_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_tune_p = (abs(@n.xdut.xmn_tune_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_tune_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm_tail = (abs(@n.xdut.xmn_cm_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm_p = (abs(@n.xdut.xmn_cm_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_cm_ref = (abs(@n.xdut.xmn_cm_ref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_cm_ref.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_cm_out = (abs(@n.xdut.xmp_cm_out.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_cm_out.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_ref = (abs(@n.xdut.xmn_ref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_ref.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_ref_in = (abs(@n.xdut.xmn_ref_in.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_ref_in.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_ref_follow = (abs(@n.xdut.xmn_ref_follow.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_ref_follow.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_pref = (abs(@n.xdut.xmn_pref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_pref.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_pref_cas = (abs(@n.xdut.xmn_pref_cas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_pref_cas.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_rep = (abs(@n.xdut.xmn_rep.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_rep.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_rep_cas = (abs(@n.xdut.xmn_rep_cas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_rep_cas.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_tgt_sink = (abs(@n.xdut.xmn_tgt_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_tgt_sink.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_vcn_sink = (abs(@n.xdut.xmn_vcn_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_vcn_sink.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_tgt = (abs(@n.xdut.xmp_tgt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_tgt.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mp_vcn = (abs(@n.xdut.xmp_vcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_vcn.nsg13_lv_pmos[vdss])) * 1e3
let headroom_mn_servo_tail = (abs(@n.xdut.xmn_servo_tail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_servo_tail.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_servo_p = (abs(@n.xdut.xmn_servo_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_servo_p.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mn_servo_n = (abs(@n.xdut.xmn_servo_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmn_servo_n.nsg13_lv_nmos[vdss])) * 1e3
let headroom_mp_servo_o = (abs(@n.xdut.xmp_servo_o.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp_servo_o.nsg13_lv_pmos[vdss])) * 1e3
print headroom_mn_tail headroom_mn_in_p headroom_mn_cas_p headroom_mp_source_p headroom_mn_tune_tail headroom_mn_tune_p
print headroom_mn_cm_tail headroom_mn_cm_p headroom_mn_cm_ref headroom_mp_cm_out headroom_mn_ref headroom_mn_ref_in
print headroom_mn_ref_follow headroom_mn_pref headroom_mn_pref_cas headroom_mn_rep headroom_mn_rep_cas headroom_mn_tgt_sink
print headroom_mn_vcn_sink headroom_mp_tgt headroom_mp_vcn headroom_mn_servo_tail headroom_mn_servo_p headroom_mn_servo_n
print headroom_mp_servo_o

* gain at 1 MHz from the bridge, then from the calibration inputs
ac lin 1 1e6 1e6
let gain = (v(s1p) - v(s1n)) / (v(inp) - v(inn))
let stage1_gain_db = db(gain)
let stage1_gain_real = real(gain)
let bridge_gain = abs(v(s1p) - v(s1n))
print stage1_gain_db stage1_gain_real bridge_gain
alter @VBR[acmag] = 0
alter @VCD[acmag] = 1
ac lin 1 1e6 1e6
let cal_gain = abs(v(s1p) - v(s1n))
let cal_gain_real = real(v(s1p) - v(s1n))
print cal_gain cal_gain_real
alter @VBR[acmag] = 1
alter @VCD[acmag] = 0

* noise at 1 MHz referred to the bridge voltage, with each device's share
noise v(s1p, s1n) VBR lin 1 1e6 1e6 1
echo NOISE_PARTS_BEGIN
print all
echo NOISE_PARTS_END
let noise_1m_nv = inoise_spectrum * 1e9
print noise_1m_nv
.endc

.end
