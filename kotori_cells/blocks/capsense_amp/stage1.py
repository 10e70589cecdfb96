# ==============================================================================
# stage1.py    first stage of the capacitive sensing amplifier
# ==============================================================================

from ...primitives import PseudoResistor
from ...primitives.base import Primitive
from . import sizing

PORTS = ("VDD", "VSS", "INP", "INN", "CALP", "CALN", "VTUNE", "IBIAS", "S1P", "S1N")


def transistor(kind, finger, l, count):
    """One branch: the unit device of one finger, with m equal to its unit count."""
    from hdl21.prefix import µ
    import ihp_hdl21

    key = next(k for k in ihp_hdl21.xtors if k[0] == {"nmos": "LV_NMOS", "pmos": "LV_PMOS"}[kind])
    params = ihp_hdl21.IhpMosParams(w=round(finger, 3) * µ, l=round(l, 3) * µ, ng=1, m=int(count))
    return ihp_hdl21.xtors[key](params)


def resistor(w, l):
    """One rppd segment."""
    from hdl21.prefix import µ
    import ihp_hdl21

    return ihp_hdl21.ress["rppd"](ihp_hdl21.IhpResParams(w=round(w, 3) * µ, l=round(l, 3) * µ, m=1))


class Stage1(Primitive):
    """Input pair, cascodes, PMOS load with its common-mode loop, tuning pair and bias."""

    cell_name = "capsense_stage1"
    ports = PORTS

    def __init__(self, core=None, bias=None, pseudo=None, replica_pseudo=None, divider=None):
        self.core = core or sizing.stage1_sizes()
        self.bias = dict(bias or sizing.STAGE1_BIAS)
        self.pseudo = PseudoResistor(**(pseudo or sizing.SENSE_PSEUDO_RES))
        self.replica_pseudo = PseudoResistor(**(replica_pseudo or sizing.REPLICA_PSEUDO_RES))
        self.divider = tuple(divider or sizing.STAGE1_DIVIDER)

    def device(self, name):
        """(kind, finger, l, count) of a core or bias device."""
        if name in ("input", "cascode", "diode", "source"):
            part = getattr(self.core, name)
            return part.kind, part.finger, part.l, part.fingers
        return self.bias[name]

    def module(self, name=None):
        import hdl21 as h

        @h.module
        class capsense_stage1:
            VDD, VSS = h.Inout(), h.Inout()
            INP, INN, CALP, CALN, VTUNE, IBIAS = (h.Inout() for _ in range(6))
            S1P, S1N = h.Inout(), h.Inout()
            VBN, NR, INR, A = h.Signal(), h.Signal(), h.Signal(), h.Signal()
            VBPB, NPBC, VREF, NREPC, VBP = (h.Signal() for _ in range(5))
            VTOP, VTX, VTT, VTGT, VCN = (h.Signal() for _ in range(5))
            SERVO_TAIL, SERVO_MIRROR = h.Signal(), h.Signal()
            TAIL, X1P, X1N = h.Signal(), h.Signal(), h.Signal()
            CTAIL, CL, TTAIL = h.Signal(), h.Signal(), h.Signal()

        stage = capsense_stage1
        vdd, vss = stage.VDD, stage.VSS

        def place(label, part, d, g, s):
            bulk = vss if self.device(part)[0] == "nmos" else vdd
            setattr(stage, label, transistor(*self.device(part))(d=d, g=g, s=s, b=bulk))

        # reference: IBIAS through a replica of the input half-circuit
        place("mn_ref_in", "reference_input", stage.IBIAS, stage.INR, stage.NR)
        place("mn_ref", "reference", stage.NR, stage.VBN, vss)
        place("mn_ref_follow", "follower", vdd, stage.IBIAS, stage.VBN)
        place("mn_ref_sink", "sink", stage.VBN, stage.VBN, vss)
        place("mn_ref_cap", "reference_cap", vss, stage.IBIAS, vss)

        # 2 uA branches with cascoded sinks
        place("mn_pref", "sink", stage.NPBC, stage.VBN, vss)
        place("mn_pref_cas", "sink_cascode", stage.VBPB, stage.VTGT, stage.NPBC)
        place("mp_pref", "pmos_unit", stage.VBPB, stage.VBPB, vdd)
        place("mn_rep", "sink", stage.NREPC, stage.VBN, vss)
        place("mn_rep_cas", "sink_cascode", stage.VREF, stage.VTGT, stage.NREPC)

        # replica of the load diode at its design current
        place("mp_rep", "diode", stage.VREF, stage.VREF, vdd)

        # level divider under a second load-diode replica
        w, top, middle, bottom = self.divider
        place("mp_div", "divider_diode", stage.VTOP, stage.VTOP, vdd)
        stage.r_div_a = resistor(w, top)(p=stage.VTOP, n=stage.VTX, b=vss)
        stage.r_div_b = resistor(w, middle)(p=stage.VTX, n=stage.VTT, b=vss)
        stage.r_div_c = resistor(w, bottom)(p=stage.VTT, n=vss, b=vss)

        # input-common-mode target and cascode gate, each a replica on its tap;
        # a matched sink takes the replica current out of the tap again
        place("mp_tgt", "level_source", stage.VTGT, stage.VBPB, vdd)
        place("mn_tgt", "input_replica", stage.VTGT, stage.VTGT, stage.VTT)
        place("mn_tgt_sink", "level_sink", stage.VTT, stage.VBN, vss)
        place("mp_vcn", "level_source", stage.VCN, stage.VBPB, vdd)
        place("mn_vcn", "cascode_replica", stage.VCN, stage.VCN, stage.VTX)
        place("mn_vcn_sink", "level_sink", stage.VTX, stage.VBN, vss)

        # servo: drives A until the replica sensing node INR sits at VTGT
        place("mn_servo_tail", "servo_tail", stage.SERVO_TAIL, stage.VBN, vss)
        place("mn_servo_p", "servo_input", stage.SERVO_MIRROR, stage.VTGT, stage.SERVO_TAIL)
        place("mn_servo_n", "servo_input", stage.A, stage.INR, stage.SERVO_TAIL)
        place("mp_servo_d", "servo_load", stage.SERVO_MIRROR, stage.SERVO_MIRROR, vdd)
        place("mp_servo_o", "servo_load", stage.A, stage.SERVO_MIRROR, vdd)

        # sensing nodes and the replica node
        pseudo = self.pseudo.module()
        stage.pr_p = pseudo(A=stage.A, B=stage.INP, VSS=vss)
        stage.pr_n = pseudo(A=stage.A, B=stage.INN, VSS=vss)
        stage.pr_rep = self.replica_pseudo.module("pseudo_res_replica")(A=stage.A, B=stage.INR, VSS=vss)

        # input pair and cascodes; INP pulls S1N down, so S1P rises with INP
        place("mn_tail", "tail", stage.TAIL, stage.VBN, vss)
        place("mn_in_p", "input", stage.X1N, stage.INP, stage.TAIL)
        place("mn_in_n", "input", stage.X1P, stage.INN, stage.TAIL)
        place("mn_cas_p", "cascode", stage.S1N, stage.VCN, stage.X1N)
        place("mn_cas_n", "cascode", stage.S1P, stage.VCN, stage.X1P)

        # load: diode beside a current source
        place("mp_diode_p", "diode", stage.S1P, stage.S1P, vdd)
        place("mp_diode_n", "diode", stage.S1N, stage.S1N, vdd)
        place("mp_source_p", "source", stage.S1P, stage.VBP, vdd)
        place("mp_source_n", "source", stage.S1N, stage.VBP, vdd)

        # common-mode loop on the load sources' gates
        place("mn_cm_tail", "cm_tail", stage.CTAIL, stage.VBN, vss)
        place("mn_cm_p", "cm_sense", stage.CL, stage.S1P, stage.CTAIL)
        place("mn_cm_n", "cm_sense", stage.CL, stage.S1N, stage.CTAIL)
        place("mn_cm_ref", "cm_reference", stage.VBP, stage.VREF, stage.CTAIL)
        place("mp_cm_diode", "cm_load", stage.CL, stage.CL, vdd)
        place("mp_cm_out", "cm_load", stage.VBP, stage.CL, vdd)

        # tuning pair, CALP on the same side as INP
        place("mn_tune_tail", "tune_tail", stage.TTAIL, stage.VTUNE, vss)
        place("mn_tune_p", "tune", stage.S1N, stage.CALP, stage.TTAIL)
        place("mn_tune_n", "tune", stage.S1P, stage.CALN, stage.TTAIL)

        stage.name = name or self.cell_name
        return stage
