# kotori-cells design notes

## 1. Scope

These notes record why each cell of kotori-cells has the size it has. Each figure is given with the run that made it, so that it can be repeated on the same tree.

## 2. Pseudo-resistor

The sensing nodes INP and INN of the capacitive sensing amplifier are biased from the input common-mode voltage through one pseudo-resistor each. The cell `pseudo_res` is a single diode-connected sg13_lv_pmos with W = 0.15 um. Its ports are listed below.

| port | side    | device terminals        | connects to                                   |
| ---- | ------- | ----------------------- | --------------------------------------------- |
| A    | bias    | source, NWell, well tie | input common-mode voltage, low impedance      |
| B    | sensing | gate, drain             | INP or INN                                    |
| VSS  | ground  | P+ guard ring           | substrate                                     |

The source and the NWell are placed on A, the bias side. The well has a large capacitance to the substrate, and on A it loads a node that is driven from a low impedance, where it does no harm. B then carries only the gate, the drain junction and the wiring. Reversed, the well capacitance would sit on the sensing node and attenuate the bridge signal together with the amplifier's input capacitance.

### 2.1 Operation

At zero bias the device is in weak inversion and behaves as a resistor R0 = dV/dI between A and B. Its current noise 4kT/R0 flows into the sensing node. The bridge drives each sensing node with half the open-circuit bridge voltage behind 400 fF (two arms of 200 fF), so a noise current i_n into one node refers to the bridge voltage as i_n/(2 pi f 400 fF), whatever else loads the node. The two nodes add in power. The pseudo-resistor's share of the noise row noise_1m (40 nV/rtHz or less at 1 MHz, referred to the open-circuit bridge voltage) is therefore

    sqrt(2) * sqrt(4kT/R0) / (2 pi f 400 fF)

in the Nyquist limit. The same R0 sets the high-pass corner of each sensing node, 1/(2 pi R0 (400 fF + C_in + C_B)), where C_in is about 0.2 pF of amplifier input and C_B is the capacitance the cell adds at B. This corner must stay far below 100 kHz, the frequency of the flat_100k row, at every corner.

### 2.2 Sizing corner

R0 falls by more than two decades from tt to ff_hot, because the threshold is lowest and the subthreshold current highest at the fast corner and 125 C. ff_hot therefore gives the lowest R0, the largest noise and the highest high-pass corner, and the size is chosen there. This answers finding L5 of the design review of the first release plan (the pseudo-resistor collapses at ff_hot).

### 2.3 Testbenches

The bias deck is run for every length and corner, the noise deck at tt and ff_hot, and the charge deck at tt for the chosen size. Each deck is run as one ngspice batch process with one thread, with the kit's models through the project's run-time `.spiceinit`. The decks are listed below.

| deck   | circuit                                                                   | analyses                                                                                          |
| ------ | ------------------------------------------------------------------------- | ------------------------------------------------------------------------------------------------- |
| bias   | A at vdd/2, source VD from A to B, VSS at 0                               | `.tf` at V(B)-V(A) = 0, +0.2 and -0.2 V, `op` at +-0.2 V +- 1 mV for the current paths, `.ac` at 1 MHz for C_B = imag(Y)/(2 pi f) with A at AC ground |
| noise  | A at vdd/2, B behind 400 fF to an AC source, B's DC level set by the cell | `.noise` at 1 MHz, input-referred to the AC source, times sqrt(2) for two nodes                   |
| charge | as bias, VD steps from -5 mV to +5 mV in 10 ns after 20 ns                | `.tran` to 200 ns with a fixed 0.1 ns step, charge through VD integrated over the run             |

The loaded cell has a deck of its own because its nearly floating node spoils `.tf` at ss_cold when it shares the bias deck. The cell is the Hdl21 netlist of `PseudoResistor(0.15, l)` for l = 2, 5, 10 and 20 um. 20 um is the longest gate the primitive allows.

The bias deck sets gmin = 1e-20 S, reltol = 1e-9 and abstol = 1e-15 A, and its output is refused if any op falls back to gmin stepping, source stepping or a transient op. An op that falls back keeps the default gmin of 1 pS from B to ground, which is as large as the cell's own conductance with B above A at tt and halves a finite-difference resistance there. abstol is not set lower because the source current carries about 1e-16 A of rounding, and with abstol = 1e-19 the ops fell back at four corners and did not finish within ten minutes at ff_hot. The setting changes no figure in this section.

The `.noise` figure is compared with the formula of section 2.1 multiplied by sqrt(FNTO), where FNTO is read from the lv PMOS card (`sg13g2_lv_pmos_psp` in `sg13g2_moslv_parm.lib`) at run time. The two must agree within 10 percent in every row where induced gate noise is under 10 percent of the noise power. C_B from `.ac` must agree within 10 percent with the charge of the step divided by 10 mV. The resistive charge over the run must stay under 1 percent of the step charge for that comparison to count. The script exits with an error if either comparison fails or cannot be made.

Made by `.venv/bin/python scripts/study_pseudo_res.py --markdown` on the tree of the commit that adds this section. Every table and figure in sections 2.4 to 2.6 comes from that run unless another source is named.

### 2.4 Results

The incremental resistance of the chosen size, W 0.15 um and L 10 um, is given below in GOhm for the seven corners. The lower of the two polarities is the figure of the stretch row pseudo_resistance.

| corner  | R at 0 V | R at +0.2 V | R at -0.2 V | lower  | high-pass corner (Hz) |
| ------- | -------- | ----------- | ----------- | ------ | --------------------- |
| tt      | 845      | 945         | 1.6         | 1.6    | 0.312                 |
| ss_hot  | 28.3     | 3.28        | 0.624       | 0.624  | 9.33                  |
| ss_cold | 1.36e+05 | 1.61e+05    | 393         | 393    | 0.00193               |
| ff_hot  | 1.46     | 1.26        | 0.0274      | 0.0274 | 181                   |
| ff_cold | 2.13e+03 | 2.55e+03    | 0.679       | 0.679  | 0.124                 |
| sf      | 223      | 283         | 0.419       | 0.419  | 1.18                  |
| fs      | 2.48e+03 | 2.17e+03    | 4.84        | 4.84   | 0.106                 |

The ss_cold figures at 0 V and +0.2 V lie near the numerical resolution of `.tf` and should be read to one significant figure. They matter only for settling.

The noise of the two sensing-node cells at 1 MHz, referred to the bridge voltage, is given below in nV/rtHz for every length. The Nyquist column is the expression of section 2.1 with R0 from `.tf` at the same corner, and the FNTO column is the same expression times sqrt(1.85). The induced gate share is the part of the `.noise` power that the model attributes to induced gate noise.

| W x L (um) | corner | R0 (GOhm) | .noise | Nyquist | FNTO formula | .noise / Nyquist | .noise / FNTO formula | induced gate share | check        |
| ---------- | ------ | --------- | ------ | ------- | ------------ | ---------------- | --------------------- | ------------------ | ------------ |
| 0.15 x 2   | tt     | 178       | 0.23   | 0.17    | 0.23         | 1.35             | 0.996                 | 0.0 %              | within       |
| 0.15 x 2   | ff_hot | 0.317     | 6.35   | 4.69    | 6.37         | 1.36             | 0.997                 | 0.0 %              | within       |
| 0.15 x 5   | tt     | 436       | 0.15   | 0.11    | 0.15         | 1.35             | 0.990                 | 0.2 %              | within       |
| 0.15 x 5   | ff_hot | 0.754     | 4.10   | 3.04    | 4.13         | 1.35             | 0.993                 | 0.2 %              | within       |
| 0.15 x 10  | tt     | 845       | 0.11   | 0.08    | 0.11         | 1.35             | 0.995                 | 3.1 %              | within       |
| 0.15 x 10  | ff_hot | 1.46      | 2.98   | 2.18    | 2.97         | 1.36             | 1.003                 | 3.8 %              | within       |
| 0.15 x 20  | tt     | 1.61e+03  | 0.09   | 0.06    | 0.08         | 1.61             | 1.187                 | 34.5 %             | not compared |
| 0.15 x 20  | ff_hot | 2.8       | 2.67   | 1.58    | 2.14         | 1.69             | 1.244                 | 39.4 %             | not compared |

Up to L = 10 um `.noise` lies within 1 percent of the FNTO formula (0.990 to 1.003), and the plain Nyquist figure falls short by a factor of 1.35 to 1.36, which is sqrt(1.85). The kit's lv PMOS card sets the thermal-noise coefficient FNTO to 1.85, where the lv NMOS card has 1.0, so `.noise` gives the channel 1.85 times the Nyquist noise even at zero bias. At L = 20 um the model adds induced gate noise on top. It rises with the square of frequency and, relative to the channel noise, roughly with the fourth power of L, and at 1 MHz it carries 39 percent of the noise power at ff_hot, so those two rows are outside the comparison. The signoff noise row is taken from `.noise`, so the `.noise` column is the one used for sizing.

The capacitance that the cell adds at B at zero bias and 1 MHz is given below in fF, with the area of the cell's bounding box including its guard ring.

| W x L (um) | tt   | ss_hot | ss_cold | ff_hot | ff_cold | sf   | fs   | area (um2) |
| ---------- | ---- | ------ | ------- | ------ | ------- | ---- | ---- | ---------- |
| 0.15 x 2   | 0.73 | 0.77   | 0.71    | 0.78   | 0.71    | 0.73 | 0.73 | 16.2       |
| 0.15 x 5   | 1.61 | 1.70   | 1.56    | 1.73   | 1.57    | 1.62 | 1.61 | 25.8       |
| 0.15 x 10  | 3.08 | 3.25   | 2.97    | 3.33   | 3.00    | 3.09 | 3.07 | 41.7       |
| 0.15 x 20  | 6.02 | 6.35   | 5.80    | 6.51   | 5.86    | 6.04 | 6.00 | 73.6       |

The `.ac` figure of the chosen size at tt is compared below with the charge step of the charge deck, in fF. The resistive charge over the 200 ns run is at most 0.0038 percent of the step charge, so the step measures the capacitance alone.

| W x L (um) | corner | .ac at 1 MHz | charge step | .ac / charge | check  |
| ---------- | ------ | ------------ | ----------- | ------------ | ------ |
| 0.15 x 10  | tt     | 3.081        | 3.081       | 1.0000       | within |

### 2.5 Chosen size

The sensing-node pseudo-resistor is W = 0.15 um, L = 10 um. At ff_hot its `.noise` contribution is 2.98 nV/rtHz, about 0.6 percent of the 40 nV/rtHz budget in power, against 4.10 nV/rtHz (1.1 percent) for L = 5 um. Its Nyquist figure of 2.18 nV/rtHz meets the aim of about 2 nV/rtHz, and the remaining excess in `.noise` is the model's FNTO factor, with which the formula gives 2.97 nV/rtHz. L = 20 um lowers the `.noise` figure only to 2.67 nV/rtHz, because induced gate noise takes 39 percent of its noise power, while it doubles C_B and nearly doubles the area.

The high-pass corner of L = 10 um is at most 181 Hz (ff_hot), far below 100 kHz. Its 3.33 fF at B costs about 0.5 percent of the signal beside the 600 fF of bridge and amplifier input, and the two cells take 83 um2. The slowest corner is ss_cold, where the high-pass corner is 2 to 3 mHz (a time constant of about 80 s for L = 10 um) for every length from 2 um to 20 um, so the choice of L does not change how slowly the sensing nodes settle at power-up there.

### 2.6 Stretch row pseudo_resistance

The stretch row asks for an incremental resistance of at least 10 GOhm at 0.2 V across the cell at every corner, in both polarities. A single diode-connected sg13_lv_pmos cannot meet it at ff_hot, for a different reason in each polarity. The split of the ff_hot resistance into its current paths, from central differences of the model's own junction and gate currents, is given below in GOhm.

| W x L (um) | V(B)-V(A) | total   | channel | junction | gate     | channel (pA) | junction (pA) |
| ---------- | --------- | ------- | ------- | -------- | -------- | ------------ | ------------- |
| 0.15 x 5   | +0.2 V    | 0.804   | 1.11    | 2.93     | 4.34e+03 | 142          | 21.7          |
| 0.15 x 5   | -0.2 V    | 0.014   | 0.014   | 74.2     | 554      | -3.85e+03    | -3.01         |
| 0.15 x 10  | +0.2 V    | 1.26    | 2.21    | 2.93     | 4.21e+03 | 71.6         | 21.7          |
| 0.15 x 10  | -0.2 V    | 0.0274  | 0.0274  | 74.2     | 300      | -1.97e+03    | -3.01         |
| 0.15 x 20  | +0.2 V    | 1.76    | 4.4     | 2.93     | 3.98e+03 | 35.9         | 21.7          |
| 0.15 x 20  | -0.2 V    | 0.0545  | 0.0545  | 74.2     | 156      | -992         | -3.01         |

With B 0.2 V below A, A acts as the source and the device conducts as a diode in weak inversion with 0.2 V of gate drive. Its incremental resistance is n kT/q divided by its current. The product of channel current and channel resistance in the table is 54 mV at every length, so at 125 C (kT/q = 34.3 mV) the slope factor n is about 1.6 and the subthreshold slope about 124 mV per decade. The 0.2 V of gate drive is then only about 3.7 n kT/q, and the resistance falls by a factor of about 50 from zero bias. A resistance of 10 GOhm would need a channel current of 5.4 pA or less. The L = 20 um device carries 992 pA, and the current falls only about in proportion to 1/L (3.85, 1.97 and 0.992 nA at 5, 10 and 20 um), so the gate would have to be near 3.7 mm long at the minimum width.

With B 0.2 V above A, B acts as the source with zero gate drive, and the p+ drain at B is forward-biased by 0.2 V against the well at A. That junction alone conducts 21.7 pA with an incremental resistance of 2.93 GOhm at every length. The kit's sg13_lv_pmos subcircuit sizes the drain diffusion as W times a fixed 0.34 um, so its area does not depend on L, and no gate length brings this polarity above 2.93 GOhm at ff_hot. At ss_hot the +0.2 V figure stays near 3.3 GOhm at every length, which points to the same junction.

Three attempts lengthened the gate from the first release size. Their worst-corner figures are given below.

| attempt | W x L (um) | worst corner | polarity | R (GOhm) | short of 10 GOhm by |
| ------- | ---------- | ------------ | -------- | -------- | ------------------- |
| 1       | 0.15 x 5   | ff_hot       | -0.2 V   | 0.014    | 715x                |
| 2       | 0.15 x 10  | ff_hot       | -0.2 V   | 0.0274   | 365x                |
| 3       | 0.15 x 20  | ff_hot       | -0.2 V   | 0.0545   | 184x                |

The best figure reached is 0.0545 GOhm at ff_hot with L = 20 um, the longest gate the primitive allows. The row stays open for this cell. Sign-off prints a missed stretch row and gates nothing on it, so the row is listed in `signoff/pending` as `kotori:stretch:pseudo_resistance` with this figure.

### 2.7 Limits of these runs

The runs used the schematic netlist of the cell, not an extracted one. The sg13_lv_pmos model has no substrate terminal, so the well's capacitance and leakage to the substrate at A do not appear, and neither do wiring capacitance at B or the guard ring. The model is the quasi-static PSP card (`rfmode` 0). No mismatch or Monte Carlo run and no start-up run was made. The only transient is the charge step at tt for the chosen size, so C_B at the other corners and lengths rests on `.ac` alone, and the noise of L = 20 um has no second source. The `pseudo_resistor` signoff bench was not run for these tables. Its figures on the extracted cell are given in section 2.8.

### 2.8 Extracted cell

The `pseudo_resistor` bench (`benches/pseudo_res/dc.sp`) runs on the netlist that Magic extracts from the layout of `pseudo_res`, at the chosen size, for each corner. It prints `r_gohm` from `.tf` with B 0.2 V above and below A, and the lower value decides. Its figures are given below in GOhm, from `signoff run signoff/capsense_amp.toml` on the tree of commit cebc8bb (`build/signoff/capsense_amp/spec/values.csv`).

| corner  | +0.2 V   | -0.2 V | schematic -0.2 V (section 2.4) |
| ------- | -------- | ------ | ------------------------------ |
| tt      | 954      | 1.60   | 1.6                            |
| ss_hot  | 3.15     | 0.624  | 0.624                          |
| ss_cold | 2.14e+05 | 393    | 393                            |
| ff_hot  | 1.24     | 0.0274 | 0.0274                         |
| ff_cold | 2.72e+03 | 0.679  | 0.679                          |
| sf      | 285      | 0.419  | 0.419                          |
| fs      | 2.19e+03 | 4.84   | 4.84                           |

The -0.2 V figures agree with the schematic to three digits. The +0.2 V figures move by up to 7 percent (ss_cold aside, which is at the resolution of `.tf`), because the extracted netlist gives the drawn drain and source diffusions (0.1005 um2 and 1.34 um each) in place of the sizes that the kit's subcircuit derives from W when it is netlisted before layout. The bench figure at tt is compared in `tests/test_bench_pseudo_res.py` with an `.ac` run at 1 mHz and with a finite difference of two operating points, each within 10 percent for both polarities.

## 3. Guard rings

`GuardRingP` draws a closed P+ Activ ring in pSD with one row of contacts under a Metal1 ring, and `GuardRingN` the same in N+ Activ inside an NWell ring. The ring is placed around an inner box that the caller chooses, and the contacts are spaced evenly along each side at no less than the given pitch, with one at every corner. The enclosures below are drawn, taken from the kit's rules.

| ring | layer | enclosure of the tie Activ (um) | rule |
| ---- | ----- | ------------------------------- | ---- |
| P    | pSD   | 0.03                            | pSD.c1 |
| N    | NWell | 0.24                            | NW.e |

The smallest inner box is 0.6 um for the P ring, because the hole in its pSD must hold 0.25 um2 (pSD.l), and 1.1 um for the N ring, because the NWell hole must stay 0.62 um wide (NW.b). A ring has no device, so its schematic is a single port and lvs cannot judge it alone. Every primitive is therefore drawn at the corners of its parameter ranges by `make signoff-samples` and judged by `signoff run signoff/primitives.toml --only drc`, which `make test` runs. On the tree of commit cebc8bb that run passed for all ten samples, six rings and four pseudo-resistors. The P ring inside `pseudo_res` is also part of that cell's drc, lvs and pex in the main run.


## 4. gm/ID tables

The first stage is sized from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos before it is simulated. `scripts/characterise_gmid.py` (`make gmid-tables`) writes them into `kotori_cells/design/tables/` from ngspice runs at tt and 27 C, one thread for each run, through the run-time `.spiceinit` of `pdk.py`. The device is 5 um wide with one finger, source and bulk at 0 V, for L of 0.13, 0.18, 0.26, 0.5, 1 and 2 um and |VDS| of 0.3 and 0.6 V, with |VGS| swept from 0.10 to 1.20 V in 20 mV steps. The columns are listed below.

| column  | figure                                                        | source                         |
| ------- | ------------------------------------------------------------- | ------------------------------ |
| gm_id   | gm / ID, 1/V                                                  | PSP `gm` and `ids` after `op`  |
| id_w    | ID / W, A/um                                                  | PSP `ids`                      |
| gds_id  | gds / ID, 1/V                                                 | PSP `gds`                      |
| cgg_w   | Cgg / W, F/um                                                 | PSP `cgg`, `cgsol` and `cgdol` |
| sid_w   | drain-current noise density at 1 MHz / W, A^2/Hz per um       | `.noise` on the drain current  |
| vdsat_v | saturation voltage, V                                         | PSP `vdss`                     |

PSP's own `cgg` holds only the intrinsic part, so the overlap capacitances `cgsol` and `cgdol` are added, and `cgg_w` is the whole capacitance that drives the gate. Without them the input capacitance of the first stage came out 45 fF low. `tests/test_gmid.py` compares the column with the gate admittance from `.ac` at one point of each device, and `gds_id` with a finite difference of two operating points, each within 5 percent.

The noise column is taken from `.noise`, because at 1 MHz flicker noise is still a large part of the drain noise (finding B4 of the design review of the first release plan). The script compares each `.noise` point with the model's own thermal density plus its flicker density at 1 Hz divided by 10^6, refuses the run beyond 10 percent, and prints the largest difference. `make gmid-tables` on the tree of the commit that adds the printed difference gave 0.43 percent over the 1344 points, at the 2 um PMOS with VDS 0.6 V and VGS 0.1 V. The pseudo-resistor table holds the short-circuit current noise into B at 1 MHz, R0 and the capacitance at B of the sensing-node cell at tt and ff_hot.

The excess of the drain noise over the channel's thermal noise 4kT gm is given below at VDS 0.3 V, as sid_w / (4kT gm_id id_w) at 27 C from `Table.at` on the committed tables. Short devices are dominated by flicker noise even at 1 MHz, and so are PMOS devices at any length.

| device | L (um) | gm/ID 22 | gm/ID 15 | gm/ID 10 |
| ------ | ------ | -------- | -------- | -------- |
| nmos   | 0.13   | 1.74     | 5.64     | 12.9     |
| nmos   | 0.26   | 1.56     | 3.77     | 7.47     |
| nmos   | 0.5    | 1.07     | 1.95     | 3.46     |
| nmos   | 2      | 0.72     | 0.84     | 0.98     |
| pmos   | 0.5    | 1.60     | 2.28     | 3.47     |
| pmos   | 2      | 1.30     | 1.43     | 1.58     |

`kotori_cells/design/gmid.py` reads the tables and interpolates at a chosen gm/ID or ID/W along the part of each curve where gm/ID falls with VGS, and linearly in VDS between the two curves. A length that is not tabulated, a VDS outside 0.3 to 0.6 V and a gm/ID or ID/W beyond the curve are refused, as is a table that is missing, garbled or not written by the script. `tests/test_gmid.py` compares one table point of each device with a finite difference of two ngspice operating points (gm/ID within 2 percent), and `tests/test_characterise_gmid.py` regenerates one point of each table and compares every column within 0.1 percent.

## 5. First stage

### 5.1 Circuit

The first stage follows the block diagram of Fang and Xie (section 2, figure 1). An NMOS input pair with NMOS cascodes drives a load of a diode-connected PMOS beside a PMOS current source on each side. The diode carries a small share of the branch current, so the gain gm1/gm_diode is near 10 V/V while the branch current stays high for noise. The gate of INP drives S1N through its cascode, so S1P is the output that rises with INP. The tuning pair (gates CALP and CALN, tail gate VTUNE) is placed on the same outputs, CALP on the side of INP. The sensing nodes are biased through two `pseudo_res` cells from the net VCM.

The load diode's current is the difference of the branch current and the source current. With a mirrored source it would follow every mirror error (finding V1), so the source gates (VBP) are driven by a common-mode loop. Two sense devices on S1P and S1N and a reference device on VREF share a tail, and VREF is the gate of a replica of the load diode carried at the design current of 2 uA. The loop settles where the load diodes sit at the replica's VSG and therefore carry its current. Its stability and settling are not studied yet.

IBIAS feeds 10 uA into five NMOS units of 4.8 um by 2 um under a stacked cascode diode. Each unit carries 2 uA, and the tail takes 25 units (50 uA). The sinks of the PMOS reference and of the replica are cascoded from the upper diode, so their drains sit at the reference's own VDS. In an exploratory run of the stage at tt with plain sinks, which is not part of the committed benches, a unit with its drain at 0.8 V carried 2.6 uA instead of 2 uA, and the load diode carried 2.56 uA instead of 2 uA. The cascode gate VCN and the pseudo-resistors' far side VCM come from long NMOS diodes at 2 uA. These two levels are placeholders for the replica servo of the sensing-node bias (step 3a of the release plan). Every branch is netlisted as the unit device of one finger with `m` equal to its finger count (finding O5).

The stage is built from the Hdl21 module of `kotori_cells/blocks/capsense_amp/stage1.py` and the cell `pseudo_res`. The matched-device primitives do not exist yet, so the other devices are placed as unit transistors and have no layout. The netlist is `build/netlists/capsense_stage1.spice`.

### 5.2 Sizing

The core is chosen by gm/ID in `kotori_cells/blocks/capsense_amp/sizing.py` and sized by `gmid.size_stage1`, which hands the sizes to the stage generator. The choices are listed below with the sizes that result.

| device  | kind | gm/ID (1/V) | L (um) | current (uA) | fingers | finger (um) | W (um) | VGS (V) | VDSAT (V) |
| ------- | ---- | ----------- | ------ | ------------ | ------- | ----------- | ------ | ------- | --------- |
| input   | nmos | 23          | 0.5    | 25           | 20      | 1.84        | 36.8   | 0.272   | 0.119     |
| cascode | nmos | 22          | 0.26   | 25           | 20      | 1.01        | 20.2   | 0.327   | 0.122     |
| diode   | pmos | 22          | 0.5    | 2            | 4       | 2.03        | 8.12   | 0.378   | 0.118     |
| source  | pmos | 13          | 2      | 23           | 12      | 5.44        | 65.3   | 0.462   | 0.154     |

The input pair is run in weak inversion at a gm/ID of 23, where its drain noise at 1 MHz is close to thermal and its VDSAT is near 4kT/q. The load diode is kept in weak inversion too, because its VSG sets the output level and with it the room left for the tail, the input device and the cascode at ss_cold. The current source carries 23 uA with the output level as its whole VDS. A lower gm/ID would cut its noise, but its VDSAT must stay below the diode's VSG at ff_hot, where the source keeps only 55 mV (section 5.5). Input-pair fingers are on the 20 nm grid and at least 0.6 um wide (finding L2), so half of one is still a legal finger.

### 5.3 Estimate beside the simulation

The estimate takes gm1 = (gm/ID) ID of the input device and the output conductance gm + gds of the diode, gds of the source and the cascoded gds of the input device, with the diode's gate capacitance at the output. The gain is v(S1P, S1N) over v(INP, INN) at 1 MHz (finding O2). The noise sums the drain noise of the input device, the diode, the source and the share of the cascode's noise that its source capacitance passes at 1 MHz, all on both sides, and refers it to the open-circuit bridge voltage through gm1 and the attenuation 400 fF / (400 fF + C_in), where C_in is Cgg of the input device plus the pseudo-resistor's capacitance at B. The pseudo-resistors add sqrt(2) i_n / (2 pi f 400 fF) at tt and at ff_hot (finding L5). The device terms use the tt tables.

The design bench `benches/stage1/design.sp` runs the schematic at each corner with the conditions of the amplifier's testbenches: 10 uA into IBIAS from its own supply, the bridge replaced by half the open-circuit voltage behind 400 fF on each sensing node, CALP and CALN at the input common-mode level and VTUNE at 0. It prints the operating point, the gain at 1 MHz from `.ac` and the noise at 1 MHz from `.noise` referred to the bridge source. The estimate is compared below with the bench at tt. `tests/test_stage1.py` runs the same comparison in CI and fails beyond 2 dB of gain or 25 percent of noise.

| figure                    | estimate | bench | bench / estimate       |
| ------------------------- | -------- | ----- | ---------------------- |
| input gm (uS)             | 574.7    | 571.6 | 0.995                  |
| diode gm (uS)             | 44.0     | 45.5  | 1.033                  |
| output conductance (uS)   | 48.5     | 52.4  | 1.082                  |
| branch current (uA)       | 25.00    | 24.93 | 0.997                  |
| diode current (uA)        | 2.00     | 2.06  | 1.029                  |
| gain at 1 MHz (dB)        | 21.48    | 20.75 | -0.73 dB, within 2 dB  |
| noise at 1 MHz (nV/rtHz)  | 13.15    | 13.90 | 1.057, within 25 %     |

The estimate's noise terms are given below. The input pair and the load source carry nearly all of the noise at tt. The pseudo-resistors add 0.1 nV/rtHz at tt and 3.0 nV/rtHz at ff_hot, which raises the estimate to 13.5 nV/rtHz there. C_in is 103.9 fF, so the bridge keeps 0.794 of its voltage at the inputs (-2.0 dB).

| source             | nV/rtHz | share of the tt power |
| ------------------ | ------- | --------------------- |
| input pair         | 9.55    | 52.7 %                |
| load source        | 8.40    | 40.8 %                |
| load diode         | 3.35    | 6.5 %                 |
| cascode            | 0.005   | 0.0 %                 |
| pseudo-resistors, tt | 0.11  | 0.0 %                 |
| pseudo-resistors, ff_hot | 2.98 | not in the tt sum   |

The bench's output conductance is 8 percent above the estimate, which accounts for most of the 0.73 dB. The bench's noise is 6 percent above the estimate. The estimate leaves out the shot noise of the gate current in the pseudo-resistors (the sensing nodes sit 0.15 V below VCM at tt, where the cells conduct), the body effect on the input device (its source is 0.26 V above the substrate) and the input device's Miller capacitance.

### 5.4 Corners

The bench was run at every corner with the tuning pair off. The results are given below. The stage-1 gain stays within 18.1 to 20.8 dB, inside the 16 to 24 dB of the `stage1_gain` row, and the real part of the gain is positive at every corner, so S1P rises with INP. The common-mode loop holds the load diode at 2.01 to 2.15 uA.

| corner  | gain (dB) | real part | noise (nV/rtHz) | diode (uA) | branch (uA) | INP (V) | VCM less INP (V) | S1P (V) | stage (uA) | bias (uA) | idd (uA) |
| ------- | --------- | --------- | --------------- | ---------- | ----------- | ------- | ---------------- | ------- | ---------- | --------- | -------- |
| tt      | 20.75     | 10.90     | 13.90           | 2.06       | 24.93       | 0.580   | 0.149            | 0.823   | 52.1       | 18.0      | 70.1     |
| ss_hot  | 18.08     | 8.01      | 21.03           | 2.10       | 27.95       | 0.798   | 0.060            | 0.729   | 58.1       | 17.4      | 75.5     |
| ss_cold | 19.48     | 9.42      | 12.05           | 2.01       | 18.98       | 0.452   | 0.270            | 0.620   | 39.8       | 17.9      | 57.7     |
| ff_hot  | 20.30     | 10.34     | 17.92           | 2.15       | 30.07       | 0.758   | 0.020            | 1.067   | 63.1       | 18.1      | 81.2     |
| ff_cold | 20.68     | 10.81     | 11.47           | 2.04       | 23.21       | 0.470   | 0.160            | 0.955   | 48.9       | 18.1      | 67.0     |
| sf      | 20.76     | 10.92     | 13.95           | 2.07       | 25.28       | 0.655   | 0.098            | 0.848   | 52.8       | 18.0      | 70.8     |
| fs      | 20.78     | 10.93     | 13.84           | 2.05       | 24.62       | 0.512   | 0.193            | 0.800   | 51.6       | 18.0      | 69.5     |

The sensing nodes sit 0.02 to 0.27 V below VCM, because the input devices' gate current flows through the pseudo-resistors (finding T1). With VCM from a plain diode, the input common-mode level runs from 0.45 V at ss_cold to 0.80 V at ss_hot. The noise is highest at ss_hot and ff_hot, where the temperature is highest and the input devices leave saturation (section 5.5).

### 5.5 Current and headroom

The stage's current is the tail, the tail of the common-mode loop and the tuning tail. Against its budget of 60 uA (finding B2) it draws 52.1 uA at tt and 63.1 uA at ff_hot, because the tail's mirror is biased at another VDS than the tail's own (finding V2). The bias network draws 18.0 uA at tt with the 10 uA reference, against its 30 uA. `idd` in the table of section 5.4 is the VDD current plus the IBIAS reference.

The headroom |VDS| less VDSAT of every stacked device is given below in mV at ss_cold, ss_hot and ff_hot (finding B3), with VDSAT from the PSP model. A star marks a figure below 50 mV.

| device                | ss_cold | ss_hot | ff_hot |
| --------------------- | ------- | ------ | ------ |
| tail                  | -34*    | 283    | 345    |
| input                 | 209     | -65*   | -1*    |
| cascode               | 158     | 33*    | 243    |
| load source           | 341     | 154    | 55     |
| loop tail             | 128     | 246    | 627    |
| loop sense            | 253     | 75     | 18*    |
| loop reference        | 246     | 37*    | -16*   |
| loop output           | 396     | 293    | 196    |
| PMOS reference sink   | 228     | 74     | 14*    |
| its cascode           | 47*     | 114    | 518    |
| replica sink          | 233     | 83     | 20*    |
| its cascode           | 192     | 331    | 733    |

The stage does not hold its headroom at these corners yet, for three causes. VCM from a plain diode does not follow the drop across the pseudo-resistors, so the tail leaves saturation at ss_cold and the input devices at ss_hot and ff_hot. At ff_hot the outputs and VREF sit near 1.07 V, so the loop's tail node rises close to VBP and leaves the loop's input devices too little VDS. The cascoded sinks copy the reference's VDS, which at 125 C is barely above the VDSAT of a weakly inverted device. The bias of the sensing nodes, the load's common-mode loop and the tail's replica are the work of step 3a of the release plan, and this table is the starting point for it. The open row is `kotori:block:stage1`.

Made by `.venv/bin/python scripts/study_stage1.py --markdown` on the tree of commit 2071333, and again with the same output on the tree of commit 203a7c9. Every figure in sections 5.2 to 5.5 comes from that run.
