* pseudo_res stack under the gate current of one stage-1 input device
*
* The corner header is placed after this title line. pseudo_stack.spice is
* written beside the deck. It holds the cell pseudo_res, the stack
* pseudo_stack (A B VSS) of N cells with every A toward the bias side,
* stage1_input (D G S VSS), which is the input device netlisted as its unit
* finger with m equal to the finger count, and the parameter count = N.
*
* The servo ESERVO drives A until G sits at vg, so the stack carries exactly
* the gate current at the target level. gmin is set far below the cells' own
* conductance, and no op may fall back to gmin or source stepping, because
* the ops that fell back in trials ended with nanoamperes of gate current.
* With abstol 1e-15, or with reltol 1e-6, some of them fell back. abstol is
* 10 fA, under 1 percent of the least gate current.
* The servo and the single cells below are solved in separate ops, with the
* other part idle, because together they made the op fall back at ff_cold.
*
* A plain current source on S leaves Newton iteration no start, and every op
* fell back. The sink therefore eases to zero within about 10 mV of ground.
* Above 0.1 V it is the full 25 uA to better than 1e-8.
*
* The stack alone is measured as the stretch row defines it, with .tf as in
* dc.sp. Its cells are identical two-terminal elements in series, so each
* carries the same current at 0.2 V / N, and the stack's dV/dI is N times
* that of one cell there. One cell is therefore measured at 0.2 V / N. The
* whole stack cannot be solved directly at ss_cold, where its current of
* about 1e-19 A lies below the round-off of the node sums.

.include pseudo_stack.spice

.param vg=0.60
.param tail=25u
.param vds=0.3
.param across=0.2

.options gmin=1e-20 abstol=1e-14

* ------------------------------------------------------------------------------
* Stack under the gate current
* ------------------------------------------------------------------------------

XSTACK  a  gs 0 pseudo_stack
VGATE   gs g  0
XIN     d  g  s 0 stage1_input
BSINK   s  0  i = {tail} * tanh(v(s) / 0.01)
VDRAIN  dd 0  {vds}
EDRAIN  d  dd s 0 1
VTARGET target 0 {vg}
ESERVO  a  0  target g 1e6
IPROBE  g  0  0

* ------------------------------------------------------------------------------
* One cell of the stack alone, at its share of 0.2 V
* ------------------------------------------------------------------------------

XPLUS   pa pb 0 pseudo_res
VPA     pa 0  {vdd/2}
VPLUS   pb pa {across / count}
XMINUS  ma mb 0 pseudo_res
VMA     ma 0  {vdd/2}
VMINUS  mb ma {-across / count}
VCOUNT  n 0 {count}

.control
set numdgt=12
let plus = @VPLUS[dc]
let minus = @VMINUS[dc]
let cells = @VCOUNT[dc]

* operating point with the gate current flowing
alter VPLUS dc = 0
alter VMINUS dc = 0
op
let gate_pa = i(VGATE) * 1e12
let drop_v = v(a) - v(g)
let bias_v = v(a)
let gate_v = v(g)
let source_v = v(s)
let drain_v = v(d)
print gate_pa drop_v bias_v gate_v source_v drain_v

* incremental resistance of the stack there, G held by the servo
tf v(a,g) IPROBE
let r_op_gohm = transfer_function / 1e9
print r_op_gohm

* stack alone, B above A and then B below A
alter VTARGET dc = 0
alter VPLUS dc = plus
tf i(VPLUS) VPLUS
let r_gohm = cells * vplus#input_impedance / 1e9
print r_gohm
alter VPLUS dc = 0
alter VMINUS dc = minus
tf i(VMINUS) VMINUS
let r_gohm = cells * vminus#input_impedance / 1e9
print r_gohm
.endc

.end
