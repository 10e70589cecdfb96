* stage-1 input device with its gate held, and a stack of four cells solved whole
*
* The corner header is placed after this title line. pseudo_stack.spice is
* the stack bench's include for N = 4, and terminals.spice holds the
* parameters vg, vs and vd, the bench's own terminal voltages of the input
* device. The device is written out here rather than taken from the include.

.include pseudo_stack.spice
.include terminals.spice

.options gmin=1e-20 abstol=1e-14

XM1 d g s 0 sg13_lv_nmos w=1.84u l=0.5u ng=1 m=20
VG  g 0 {vg}
VS  s 0 {vs}
VD  d 0 {vd}

XSTACK a b 0 pseudo_stack
VA     a 0 {vdd/2}
VB     b a 0

.control
set numdgt=12
op
let held_gate_pa = -i(VG) * 1e12
print held_gate_pa
foreach across 0.2 -0.2
  alter VB dc=$across
  tf i(VB) VB
  let whole_gohm = vb#input_impedance / 1e9
  print whole_gohm
end
.endc

.end
