* capsense_stage1 loop bench: return ratio of one bias loop by double injection
*
* The stage netlist is the one that bias_loops.loop_netlist() writes, with the
* gates of each bias loop brought out on a net of their own. Each loop is
* closed through a 0-V source between its driving net and those gates. For the
* loop under test that source is replaced by a voltage injection in series and
* a current injection at the driving net, and the return ratio is combined by
* Middlebrook's formula from the two runs, so the loading of the gates stays as
* it is in the stage. The conditions are those of the design bench.

.include capsense_stage1_loops.spice

XDUT vdd 0 inp inn calp caln vtune ibias s1p s1n a inr servo_gate vbp load_gate reference_gate capsense_stage1
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
CBP   inp bp 400f
CBN   inn bn 400f
VBR   br 0 0
EBP   bp 0 br 0 0.5
EBN   bn 0 br 0 -0.5
BCAL  calp 0 v=(v(inp)+v(inn))/2
VCALN caln calp 0
VTUNE vtune 0 0

* loops, each closed until its break replaces the line
VSERVO     servo_gate inr 0
VLOAD      load_gate vbp 0
VREFERENCE reference_gate ibias 0

.options gmin=1e-15

.control
set num_threads=1
set numdgt=10
op

* operating point
let op_inp_v = v(inp)
let op_inr_v = v(inr)
let op_a_v = v(a)
let op_vbp_v = v(vbp)
let op_vbn_v = v(xdut.vbn)
print op_inp_v op_inr_v op_a_v op_vbp_v op_vbn_v

* servo amplifier
let ota_gm_us = @n.xdut.xmn_servo_n.nsg13_lv_nmos[gm] * 1e6
let ota_gds_us = (@n.xdut.xmn_servo_n.nsg13_lv_nmos[gds] + @n.xdut.xmp_servo_o.nsg13_lv_pmos[gds]) * 1e6
print ota_gm_us ota_gds_us

* voltage injection
ac dec 20 1e-6 1e9
let voltage_ratio = -v(loop_net) / v(loop_gate)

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
