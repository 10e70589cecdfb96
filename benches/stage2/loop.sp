* capsense_path loop bench: return ratio of the stage-2 load common-mode loop by double injection
*
* The loop runs from VMID through mn_cm2_sense and the pair's two mirrors
* (mp_cm2_out and mn_cm2_mout) to VBP2, and back through the load sources,
* the outputs and the load resistor to VMID. c_cm2 joins VBP2 to VMID
* directly, so VBP2 is no break point. The loop is opened at the gate of
* mn_cm2_sense instead, because the paths through both sources and through
* c_cm2 all meet at VMID before that gate. capsense_path_loop is the path
* with this gate on a net of its own, brought out as CM2_GATE with VMID.
*
* VINJ closes the loop at DC. The voltage and current injections are run in
* turn and combined by Middlebrook's formula, so the gate's loading stays as
* it is in the path. The corner lines give tt for a run by hand, and the
* study replaces them and starts the op from a temperature sweep.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/netlists/capsense_path_loop.spice

* device under test, tuning pair off
XDUT  vdd 0 inp inn calp caln vtune ibias outp outn vmid cm2_gate capsense_path_loop
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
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

* break at the sense gate
VINJ  cm2_gate vmid 0 ac 1
IINJ  0 vmid 0 ac 0

.options gmin=1e-15 reltol=1e-5 itl1=1000

.control
set num_threads=1
set numdgt=10
op

* operating point
let op_vmid_v = v(vmid)
let op_outp_v = v(outp)
let op_outn_v = v(outn)
let op_vbp2_v = v(xdut.vbp2)
let op_cl2_v = v(xdut.cl2)
print op_vmid_v op_outp_v op_outn_v op_vbp2_v op_cl2_v

* small-signal parameters of the loop in uS
let gm_sense_us = @n.xdut.xmn_cm2_sense.nsg13_lv_nmos[gm] * 1e6
let gm_ref_us = @n.xdut.xmn_cm2_ref.nsg13_lv_nmos[gm] * 1e6
let gds_mirror_p_us = @n.xdut.xmp_cm2_out.nsg13_lv_pmos[gds] * 1e6
let gds_mirror_n_us = @n.xdut.xmn_cm2_mout.nsg13_lv_nmos[gds] * 1e6
let gm_source_us = @n.xdut.xmp_source2_p.nsg13_lv_pmos[gm] * 1e6
let gds_source_us = @n.xdut.xmp_source2_p.nsg13_lv_pmos[gds] * 1e6
let gm_cascode_us = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gm] * 1e6
let gmb_cascode_us = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gmb] * 1e6
let gds_cascode_us = @n.xdut.xmn_cas2_p.nsg13_lv_nmos[gds] * 1e6
let gds_fold_us = (@n.xdut.xmn_sink2_p.nsg13_lv_nmos[gds] + @n.xdut.xmn_fb_n.nsg13_lv_nmos[gds] + @n.xdut.xmp_in2_n.nsg13_lv_pmos[gds]) * 1e6
print gm_sense_us gm_ref_us gds_mirror_p_us gds_mirror_n_us gm_source_us gds_source_us
print gm_cascode_us gmb_cascode_us gds_cascode_us gds_fold_us

* voltage injection
ac dec 20 1e-6 1e9
let voltage_ratio = -v(vmid) / v(cm2_gate)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1e-6 1e9
let current_ratio = -(1 + i(vinj)) / i(vinj)

* return ratio
let ratio = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let ratio_db = db(ratio)
let ratio_deg = cph(ratio) * 180 / pi
meas ac crossing_first when ratio_db=0 fall=1
meas ac phase_first find ratio_deg when ratio_db=0 fall=1
meas ac crossing_last when ratio_db=0 fall=last
meas ac phase_last find ratio_deg when ratio_db=0 fall=last

let loop_dc_db = ratio_db[0]
let loop_decade_db = ratio_db[20]
let loop_low_deg = ratio_deg[0]
let loop_ugf_hz = crossing_first
let loop_pm_deg = 180 + phase_first
let loop_ugf_last_hz = crossing_last
let loop_pm_last_deg = 180 + phase_last
print loop_dc_db loop_decade_db loop_low_deg
print loop_ugf_hz loop_pm_deg loop_ugf_last_hz loop_pm_last_deg
.endc

.end
