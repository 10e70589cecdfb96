# kotori-cells

kotori-cells is a Python library of parameterised analog primitives for the 1.2 V sg13_lv devices of IHP SG13G2. Each primitive holds one set of electrical parameters and gives two views from it: an Hdl21 schematic, netlisted through ihp-hdl21, and a klayout.db layout drawn with the kit's SG13_dev PCells. Blocks are built only from these primitives. The first block is the chopper-stabilised capacitive sensing amplifier of Fang and Xie ("A Low-Power Low-Noise Capacitive Sensing Amplifier for Integrated CMOS-MEMS Inertial Sensors", sections 2 and 3), ported to 1.2 V, with the top cell `capsense_amp`.

## 1. Primitives

The primitives below are built. Every parameter is checked before anything is drawn, and a refused value raises `ValueError` naming the parameter and its allowed range, with no file written.

| primitive | parameters | layout | schematic |
|---|---|---|---|
| `GuardRingP` | inner box, ring width (0.30 to 2.0 um), contact pitch (0.34 to 5.0 um), net (VSS) | closed P+ Activ ring in pSD with one row of contacts and Metal1 | one port, no device |
| `GuardRingN` | inner box, ring width, contact pitch, net (VDD) | closed N+ Activ ring in an NWell ring with contacts and Metal1 | one port, no device |
| `PseudoResistor` | w (0.15 to 2.0 um), l (0.5 to 20 um) | sg13_lv_pmos PCell in its own NWell island, well tie and source strapped to A, P+ ring to VSS | `sg13_lv_pmos` with d = g = B and s = b = A |
| `DiffPair` | kind, finger (0.6 to 10 um on 20 nm, or from 0.3 um on 10 nm with `input_pair=False`), l (0.13 to 10 um), fingers a side (4 to 64), rows (1 to 8), dummies (1 to 4), cascode_l (optional) | two-finger units in ABBA rows on shared diffusion, A and B exchanged in odd rows, dummies at both ends, drains, gates and S on Metal3 trunks, P+ ring (NMOS) or N-well ring (PMOS); with cascode_l each unit is main and cascode on one strip (S m X c D c X m S) | A and B as unit devices with `m` equal to their unit count, each under its cascode when cascode_l is given, dummies with d = s = S |
| `Mirror` | kind, finger (0.3 to 10 um), l, unit fingers (2 to 8), ratios (1 to 64, up to 8 outputs, or none), rows, dummies, reference units, output names, diode | units of every branch spread point-symmetrically about the array's centre, diode-connected REF, or with `diode=False` a bank on a gate port G, dummies, ring | one device for each branch, the unit device with `m` equal to its unit count |
| `CascodeStack` | kind, finger (0.3 to 10 um), l_main, l_cascode, fingers a half (2 to 32), dummies | main and cascode in series on one diffusion strip (S m X c D c X m S), half B the mirror image of half A, ring | main and cascode in series for each half |
| `Resistor` | w (0.5 to 10 um), segment length (0.5 to 100 um), runs (1 to 8 runs of 1 to 64 segments), dummies (1 to 4) | rppd segments of the kit's PCell side by side in a serpentine, dummy segments at both ends, taps and VSS on Metal3 stripes, P+ ring | one `rppd` for each run, its length the sum of its segments, dummies with every terminal on VSS |
| `MosResistor` | kind, finger (0.3 to 10 um on 10 nm), l (0.13 to 10 um), series (1 to 8), units (1 to 8), dummies (1 to 4) | halves A and B on one strip, each unit two chains of `series` fingers mirrored about the drain (S f X1 ... f D f ... X1 f S), inner nodes on buses, dummies at both ends, ring | each series position of each half as one device of one finger with `m` twice the unit count, all on gate G |

The cells listed below are judged by sign-off.

| cell | ports | parameters |
|---|---|---|
| `pseudo_res` | A (bias side), B (sensing side), VSS (guard ring) | w = 0.3 um, l = 20 um |
| `input_pair` | DA, DB, GA, GB, S, GC, VSS | stage-1 input pair under its cascodes: nmos, finger 1.84 um, l 0.5 um and 0.5 um, 20 fingers a side, 2 rows |
| `load_diodes` | DA, DB, GA, GB, S, VDD | stage-1 load diodes: pmos, finger 2.03 um, l 0.5 um, 4 fingers a side, 1 row |
| `tail_mirror` | REF, NR, TAIL, SERVO_TAIL, CTAIL, S, VSS | stage-1 VBN mirror: nmos, unit 2 x 2.4 um by 2 um, units 1, 5, 25, 1, 1, 3 rows |
| `bias_sinks` | DA, DB, G, GC, S, VSS | stage-1 cascoded 2 uA sinks: nmos, finger 2.4 um, l 2 and 1 um, 2 fingers a half |
| `level_divider` | T0, T1, T2, T3, VSS | stage-1 level divider: rppd 0.5 um wide, segments of 15.6 um in runs of 12, 11 and 11 |
| `capsense_amp` | VDD, VSS, INP, INN, CALP, CALN, VTUNE, IBIAS, OUTP, OUTN | stage 1 and its bias, 26 instances of 25 cells; OUTP and OUTN are labelled and undriven until stage 2 |

The top cell `capsense_amp` holds the first stage and its bias, drawn from the primitives above and placed and routed by `kotori_cells/blocks/capsense_amp/amplifier.py` in two rows of cells about one routing channel. Every port of a cell is a Metal3 pad, every net of the top cell a labelled Metal4 track. Its schematic and its layout are both made from one list of cells (`stage1.parts()`), and the flat module `capsense_stage1` of the design benches is written from the same list. The AC coupling and stage 2 exist as a schematic only: `capsense_stage2` (`kotori_cells/blocks/capsense_amp/stage2.py`) and the whole path `capsense_path`, both stages with the ports of the top cell. Its figures are taken with 0.5 pF from each of OUTP and OUTN to VSS. A heavier load lowers the gain at 2 MHz. Its inputs are held at their level by `MosResistor` chains in weak inversion. The offset loop is not built yet.

## 2. Design tables and estimate

The first stage is sized from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, committed in `kotori_cells/gmid_tables/` and remade by `make gmid-tables` (`scripts/characterise_gmid.py`). `kotori_cells/gmid.py` reads them and sizes the stage-1 core from the choices in `kotori_cells/blocks/capsense_amp/sizing.py`. `kotori_cells/design/gmid.py` estimates the stage-1 gain and the noise at 1 MHz referred to the bridge voltage from those sizes and the pseudo-resistor table in the same folder. `scripts/study_stage1.py` runs the stage's design bench (`benches/stage1/design.sp`) at the seven corners and the six crossings that the corner ranges allow, with the tuning pair off and at its largest trim, and prints the estimate beside it, the stage-1 offset over fixed-seed mismatch samples (`kotori_cells/design/mismatch.py`), the stability and power-up settling of the bias loops (`kotori_cells/design/bias_loops.py`) and the stacked pseudo-resistor (`kotori_cells/design/pseudo_stack.py`). `tests/test_stage1.py` holds the estimate and the bench together at tt in CI. With `--parts extracted` the script gives the headroom of every stacked device on the extracted netlist of a sign-off run, and with `--parts crossings` it runs the sign-off benches on that netlist at the six crossings. `scripts/study_stage2.py` runs the whole-path design bench (`benches/stage2/path.sp`) in the same way at every corner and crossing, from an op that converges by Newton from the temperature sweep, and gives the gain budget, the input bias, the headroom and three second checks (design notes, section 14). With `--parts loops` it adds the load loop's margin, power-up and the reference's start-up (`kotori_cells/design/stage2_loops.py`), with `--parts window,offset` the window of the feedback-gate level and the raw stage-2 offset over seeded samples (`kotori_cells/design/stage2_offset.py`), and with `--parts tran` the chopped transient of the whole path (`kotori_cells/design/chopped.py`). `tests/test_path_op.py` holds the settled op, the study's bounds and the second checks at tt and ss_cold in CI.

The sign-off benches of the amplifier are `benches/capsense_amp/op.sp` and `ac.sp`, with the testbench conditions in `common.inc`. `scripts/bench_capsense.py` runs each of them for `signoff` on the extracted netlist, after a temperature sweep that settles the sensing nodes, and refuses a run whose op misses the swept levels.

## 3. Use

The machine must provide Python 3.11, ngspice, KLayout, Magic, Netgen and the `signoff` command, and `PDK_ROOT` must hold `ihp-sg13g2`. On a fresh machine two commands are used.

| command | effect |
|---|---|
| `make` | creates `.venv`, builds every netlist and layout into `build/`, and runs `signoff run signoff/capsense_amp.toml` |
| `make test` | the same build, the pytest suites, a drc run of every primitive at the corners of its parameter ranges, the sign-off run, and a print of `signoff/pending` |

Netlists are written by Hdl21 through ihp-hdl21 (devices from `ihp_hdl21.xtors` with `IhpMosParams`). No plain SPICE fallback is used. The project's own ngspice runs read a `.spiceinit` that `kotori_cells/pdk.py` writes into each run's folder with paths expanded from `$PDK_ROOT/ihp-sg13g2`, so `$PDK` is never read.

## 4. Sign-off

The machine's `signoff` command is the project's sign-off. A block or cell is signed off only when the last line of `signoff run signoff/capsense_amp.toml` reads SIGNOFF PASS. Until then the run ends SIGNOFF OPEN, and every item that is still open, with its reason, is listed in `signoff/pending`. `signoff/capsense_amp.limits.toml` is an unchanged copy of the locked specification. The drc run of the primitives (`signoff run signoff/primitives.toml --only drc`) judges layout rules alone and therefore ends SIGNOFF PARTIAL, so it signs nothing off. `signoff/capsense_amp.toml` adds the project's own rows for the stage currents and the sensing nodes, which are not rows of the specification, and the planted fault `input_w_halved`.

## 5. Documents

The design notes (`doc/design-notes.md`) give the sizing and the runs behind it, with the finger patterns of the array cells in `doc/img/`, which `make floorplans` (`scripts/draw_floorplans.py`) remakes. The review table (`doc/design_review.rst`) gives each finding of the design review with its failing case, severity, fix and the test or run that shows the fix, and `tests/test_doc.py` holds it to one row for each of the fifty-two findings and to test names that exist.
