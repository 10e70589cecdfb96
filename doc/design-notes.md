# kotori-cells design notes

## 1. Scope

These notes record why each cell of kotori-cells has the size it has. Each figure is given with the run that made it, so that it can be repeated on the same tree.

## 2. Pseudo-resistor

The sensing nodes INP and INN of the capacitive sensing amplifier are biased from the input common-mode voltage through one pseudo-resistor each. The cell `pseudo_res` is a single diode-connected sg13_lv_pmos with W = 0.3 um and L = 20 um. Its ports are listed below.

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

The cell is the only DC path into the gate of an input device, so it carries that device's gate current. It then conducts with B below A, and its threshold mismatch passes one for one to the gate (section 2.5).

### 2.2 Sizing corner

R0 falls by more than two decades from tt to ff_hot, because the threshold is lowest and the subthreshold current highest at the fast corner and 125 C. ff_hot therefore gives the lowest R0, the largest noise and the highest high-pass corner, and the noise is judged there. This answers finding L5 of the design review of the first release plan (the pseudo-resistor collapses at ff_hot).

### 2.3 Testbenches

The bias deck is run for every size and corner, the noise deck at tt and ff_hot, and the charge deck at tt for the chosen size. Each deck is run as one ngspice batch process with one thread, with the kit's models through the project's run-time `.spiceinit`. The decks are listed below.

| deck   | circuit                                                                   | analyses                                                                                          |
| ------ | ------------------------------------------------------------------------- | ------------------------------------------------------------------------------------------------- |
| bias   | A at vdd/2, source VD from A to B, VSS at 0                               | `.tf` at V(B)-V(A) = 0, +0.2 and -0.2 V, `op` at +-0.2 V +- 1 mV for the current paths, `.ac` at 1 MHz for C_B = imag(Y)/(2 pi f) with A at AC ground |
| noise  | A at vdd/2, B behind 400 fF to an AC source, B's DC level set by the cell | `.noise` at 1 MHz, input-referred to the AC source, times sqrt(2) for two nodes                   |
| charge | as bias, VD steps from -5 mV to +5 mV in 10 ns after 20 ns                | `.tran` to 200 ns with a fixed 0.1 ns step, charge through VD integrated over the run             |
| stack  | `benches/pseudo_res/stack.sp`, see section 2.6                            | `op` and `.tf` under the gate current of one input device, `.tf` of one cell at 0.2 V / N         |

The loaded cell has a deck of its own because its nearly floating node spoils `.tf` at ss_cold when it shares the bias deck. The cell is the Hdl21 netlist of `PseudoResistor(0.15, l)` for l = 2, 5, 10 and 20 um, and of `PseudoResistor(0.3, 20)`, the chosen size. 20 um is the longest gate the primitive allows.

The bias deck sets gmin = 1e-20 S, reltol = 1e-9 and abstol = 1e-15 A, and its output is refused if any op falls back to gmin stepping, source stepping or a transient op. An op that falls back keeps the default gmin of 1 pS from B to ground, which is as large as the cell's own conductance with B above A at tt and halves a finite-difference resistance there. abstol is not set lower because the source current carries about 1e-16 A of rounding, and with abstol = 1e-19 the ops fell back at four corners and did not finish within ten minutes at ff_hot. The setting changes no figure in this section.

The `.noise` figure is compared with the formula of section 2.1 multiplied by sqrt(FNTO), where FNTO is read from the lv PMOS card (`sg13g2_lv_pmos_psp` in `sg13g2_moslv_parm.lib`) at run time. The two must agree within 10 percent in every row where induced gate noise is under 10 percent of the noise power. C_B from `.ac` must agree within 10 percent with the charge of the step divided by 10 mV. The resistive charge over the run must stay under 1 percent of the step charge for that comparison to count. The script exits with an error if either comparison fails or cannot be made.

Made by `.venv/bin/python scripts/study_pseudo_res.py --markdown --jobs 2 --stack` on the tree of the commit that makes 0.3 x 20 um the chosen size. Every table and figure in sections 2.4 to 2.6 comes from that run unless another source is named. The run without `--stack` gives the same tables apart from those of the stack.

### 2.4 Results

The incremental resistance of the chosen size, W 0.3 um and L 20 um, is given below in GOhm for the seven corners. The lower of the two polarities is the figure of the stretch row pseudo_resistance.

| corner  | R at 0 V | R at +0.2 V | R at -0.2 V | lower  | high-pass corner (Hz) |
| ------- | -------- | ----------- | ----------- | ------ | --------------------- |
| tt      | 582      | 567         | 1.2         | 1.2    | 0.446                 |
| ss_hot  | 13.6     | 1.47        | 0.354       | 0.354  | 19.1                  |
| ss_cold | 6.25e+04 | 8.04e+04    | 170         | 170    | 0.00416               |
| ff_hot  | 1.63     | 0.855       | 0.0312      | 0.0312 | 159                   |
| ff_cold | 2.18e+03 | 2.66e+03    | 1.15        | 1.15   | 0.119                 |
| sf      | 213      | 241         | 0.438       | 0.438  | 1.22                  |
| fs      | 1.4e+03  | 1.08e+03    | 2.97        | 2.97   | 0.186                 |

The ss_cold figures at 0 V and +0.2 V lie near the numerical resolution of `.tf` and should be read to one significant figure. They matter only for settling. The figures of the 0.15 um sizes did not change with this run.

The noise of the two sensing-node cells at 1 MHz, referred to the bridge voltage, is given below in nV/rtHz for every size. The Nyquist column is the expression of section 2.1 with R0 from `.tf` at the same corner, and the FNTO column is the same expression times sqrt(1.85). The induced gate share is the part of the `.noise` power that the model attributes to induced gate noise.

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
| 0.3 x 20   | tt     | 582       | 0.16   | 0.09    | 0.13         | 1.73             | 1.272                 | 42.2 %             | not compared |
| 0.3 x 20   | ff_hot | 1.63      | 3.57   | 2.07    | 2.81         | 1.73             | 1.271                 | 43.2 %             | not compared |

Up to L = 10 um `.noise` lies within 1 percent of the FNTO formula (0.990 to 1.003), and the plain Nyquist figure falls short by a factor of 1.35 to 1.36, which is sqrt(1.85). The kit's lv PMOS card sets the thermal-noise coefficient FNTO to 1.85, where the lv NMOS card has 1.0, so `.noise` gives the channel 1.85 times the Nyquist noise even at zero bias. At L = 20 um the model adds induced gate noise on top. It rises with the square of frequency and, relative to the channel noise, roughly with the fourth power of L, and at 1 MHz it carries 39 percent of the noise power of the 0.15 um cell and 43 percent of the 0.3 um cell at ff_hot. The rules of section 2.3 therefore leave all four L = 20 um rows outside the comparison, the chosen size among them, so the `.noise` figure of the chosen size has no second source. The signoff noise row is taken from `.noise`, so the `.noise` column is the one used for sizing.

The capacitance that the cell adds at B at zero bias and 1 MHz is given below in fF, with the area of the cell's bounding box including its guard ring.

| W x L (um) | tt    | ss_hot | ss_cold | ff_hot | ff_cold | sf    | fs    | area (um2) |
| ---------- | ----- | ------ | ------- | ------ | ------- | ----- | ----- | ---------- |
| 0.15 x 2   | 0.73  | 0.77   | 0.71    | 0.78   | 0.71    | 0.73  | 0.73  | 16.2       |
| 0.15 x 5   | 1.61  | 1.70   | 1.56    | 1.73   | 1.57    | 1.62  | 1.61  | 25.8       |
| 0.15 x 10  | 3.08  | 3.25   | 2.97    | 3.33   | 3.00    | 3.09  | 3.07  | 41.7       |
| 0.15 x 20  | 6.02  | 6.35   | 5.80    | 6.51   | 5.86    | 6.04  | 6.00  | 73.6       |
| 0.3 x 20   | 12.83 | 13.49  | 12.37   | 13.79  | 12.50   | 12.87 | 12.79 | 75.1       |

The `.ac` figure of the chosen size at tt is compared below with the charge step of the charge deck, in fF. The resistive charge over the 200 ns run is at most 0.0013 percent of the step charge, so the step measures the capacitance alone.

| W x L (um) | corner | .ac at 1 MHz | charge step | .ac / charge | check  |
| ---------- | ------ | ------------ | ----------- | ------------ | ------ |
| 0.3 x 20   | tt     | 12.826       | 12.826      | 1.0000       | within |

### 2.5 Chosen size

The sensing-node pseudo-resistor is W = 0.3 um, L = 20 um, chosen for the offset of the first stage (finding V4 of the design review). The cell carries the input device's gate current with B below A, so it conducts as a forward diode, and a shift of its threshold moves the gate by a large part of it (0.60 at tt, section 6.8). The kit gives the lv PMOS a threshold mismatch of

    sigma_VT = 2.2 mV um / sqrt(W L)

from `sg13g2_lv_pmos_delvto_mm` = 0.0022 in `sg13g2_moslv_mismatch.lib`, which `sg13g2_moslv_mod_mismatch.lib` divides by sqrt(m l w) in um. It gives 1.8 mV for the earlier 0.15 x 10 um cell and 0.9 mV for 0.3 x 20 um, the same W/L at four times the gate area. The two cells of a pair add in power at the differential input.

The noise rises with the new size. At ff_hot its `.noise` contribution is 3.57 nV/rtHz, about 0.8 percent of the 40 nV/rtHz budget in power, against 2.98 nV/rtHz (0.6 percent) for 0.15 x 10 um. Its R0 there is 1.63 GOhm against 1.46 GOhm, so its Nyquist figure of 2.07 nV/rtHz is a little below the 2.18 nV/rtHz of 0.15 x 10 um, and the excess is induced gate noise, 43 percent of the `.noise` power. That figure has no second source (section 2.4).

The high-pass corner of the chosen size is at most 159 Hz (ff_hot), far below 100 kHz. Its 13.79 fF at B at ff_hot costs about 2.2 percent of the signal beside the 600 fF of bridge and amplifier input, against 0.5 percent for 0.15 x 10 um, and the two cells take 150 um2. The slowest corner is ss_cold, where the high-pass corner at zero bias is 2 to 4 mHz for every size. In the stage the gate current biases the cell forward, and the sensing nodes settle from power-up in 16.2 ms there (section 6.7).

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
| 0.3 x 20   | +0.2 V    | 0.855   | 2.46    | 1.31     | 1.72e+03 | 62.6         | 48.6          |
| 0.3 x 20   | -0.2 V    | 0.0312  | 0.0313  | 33       | 58.3     | -1.68e+03    | -6.78         |

With B 0.2 V below A, A acts as the source and the device conducts as a diode in weak inversion with 0.2 V of gate drive. Its incremental resistance is n kT/q divided by its current. The product of channel current and channel resistance in the table is 53 to 54 mV at every size, so at 125 C (kT/q = 34.3 mV) the slope factor n is about 1.6 and the subthreshold slope about 124 mV per decade. The 0.2 V of gate drive is then only about 3.7 n kT/q, and the resistance falls by a factor of about 50 from zero bias. A resistance of 10 GOhm would need a channel current of 5.4 pA or less. The 0.15 x 20 um device carries 992 pA, and the current falls only about in proportion to 1/L (3.85, 1.97 and 0.992 nA at 5, 10 and 20 um), so the gate would have to be near 3.7 mm long at the minimum width.

With B 0.2 V above A, B acts as the source with zero gate drive, and the p+ drain at B is forward-biased by 0.2 V against the well at A. That junction alone conducts 21.7 pA with an incremental resistance of 2.93 GOhm at W = 0.15 um for every length. The kit's sg13_lv_pmos subcircuit sizes the drain diffusion as W times a fixed 0.34 um, so its area does not depend on L and grows with W. At W = 0.3 um the junction conducts 48.6 pA and gives 1.31 GOhm, and no gate length brings this polarity above the junction's figure at ff_hot. At ss_hot the +0.2 V figure stays near 3.3 GOhm at every length of the 0.15 um cell and falls to 1.47 GOhm for the 0.3 um cell, which points to the same junction.

The fourth attempt puts N cells in series, each in its own well tied to its own source and with every A side toward the bias side. The stack is measured in `benches/pseudo_res/stack.sp` with the gate current of one stage-1 input device flowing through it. The device is the input device of section 5.2 (20 fingers of 1.84 um, L = 0.5 um, netlisted as its unit finger with m = 20), with its source on an ideal 25 uA sink and its drain 0.3 V above its source. An ideal servo (a voltage-controlled source of gain 1e6) drives A so that G sits at 0.60 V (`--level` of the study), inside the range of 0.495 to 0.738 V at which the stage's bias holds its sensing nodes over the corners and crossings (section 6.2). The deck prints the gate current, the drop from A to G and the stack's incremental resistance there from `.tf` with G held by the servo.

The stack alone is measured as the stretch row defines it. Its cells are identical two-terminal elements in series, so each carries the same current at 0.2 V / N, and the stack's dV/dI at 0.2 V is N times that of one cell at 0.2 V / N. The deck therefore measures one cell with `.tf` as in `benches/pseudo_res/dc.sp`. The whole stack cannot be solved directly at ss_cold, where its current of about 1e-19 A lies below the round-off of the node sums. At tt, `tests/test_pseudo_stack.py` compares the figure for N = 4 with a stack of four cells solved whole (within 2 percent) and the gate current with an op of the device alone, its terminals held by sources at the bench's voltages (within 10 percent).

The stack deck sets gmin = 1e-20 S and abstol = 1e-14 A and leaves reltol at its default, and its output is refused if any op falls back. With abstol = 1e-15, or with reltol = 1e-6, some ops of the stack fell back, and those that did ended with nanoamperes of gate current. In an exploratory run of an earlier form of the deck at reltol = 1e-9 and abstol = 1e-15, which is not part of the committed benches and converged for N = 1 at every corner, the N = 1 figures agreed with these within 0.05 percent. The source sink eases to zero within about 10 mV of ground, because a plain current source gave Newton iteration no start. Above 0.1 V it is the full 25 uA to better than 1e-8.

The stack's figures are given below for N = 1, 4 and 12 at every corner. The resistances are in GOhm, and A above vdd marks a drop that puts A above the corner's supply.

| N  | corner  | gate (pA) | A (V) | A less G (V) | A above vdd | R at the op | alone +0.2 V | alone -0.2 V | lower    |
| -- | ------- | --------- | ----- | ------------ | ----------- | ----------- | ------------ | ------------ | -------- |
| 1  | tt      | 3.31      | 0.737 | 0.137        | no          | 9.36        | 567          | 1.2          | 1.2      |
| 1  | ss_hot  | 1.32      | 0.617 | 0.017        | no          | 12.4        | 1.47         | 0.354        | 0.354    |
| 1  | ss_cold | 1.68      | 0.859 | 0.259        | no          | 14.1        | 8.04e+04     | 170          | 170      |
| 1  | ff_hot  | 9.38      | 0.614 | 0.014        | no          | 1.29        | 0.855        | 0.0312       | 0.0312   |
| 1  | ff_cold | 7         | 0.774 | 0.174        | no          | 3.4         | 2.66e+03     | 1.15         | 1.15     |
| 1  | sf      | 2.17      | 0.692 | 0.092        | no          | 14          | 241          | 0.438        | 0.438    |
| 1  | fs      | 5.15      | 0.778 | 0.178        | no          | 6.01        | 1.08e+03     | 2.97         | 2.97     |
| 4  | tt      | 3.31      | 1.146 | 0.546        | no          | 37.4        | 4.8e+03      | 576          | 576      |
| 4  | ss_hot  | 1.32      | 0.669 | 0.069        | no          | 49.7        | 44.5         | 34           | 34       |
| 4  | ss_cold | 1.68      | 1.636 | 1.036        | yes         | 56.4        | 2.05e+05     | 1.5e+05      | 1.5e+05  |
| 4  | ff_hot  | 9.38      | 0.654 | 0.054        | no          | 5.17        | 10.7         | 2.5          | 2.5      |
| 4  | ff_cold | 7         | 1.297 | 0.697        | no          | 13.6        | 1.04e+04     | 2.17e+03     | 2.17e+03 |
| 4  | sf      | 2.17      | 0.967 | 0.367        | no          | 56          | 1.85e+03     | 207          | 207      |
| 4  | fs      | 5.15      | 1.313 | 0.713        | yes         | 24          | 1.09e+04     | 1.41e+03     | 1.41e+03 |
| 12 | tt      | 3.31      | 2.239 | 1.639        | yes         | 112         | 9.76e+03     | 4.55e+03     | 4.55e+03 |
| 12 | ss_hot  | 1.32      | 0.808 | 0.208        | no          | 149         | 163          | 150          | 150      |
| 12 | ss_cold | 1.68      | 3.708 | 3.108        | yes         | 169         | 7.11e+05     | 6.43e+05     | 6.43e+05 |
| 12 | ff_hot  | 9.38      | 0.763 | 0.163        | no          | 15.5        | 24.6         | 14.7         | 14.7     |
| 12 | ff_cold | 7         | 2.692 | 2.092        | yes         | 40.8        | 2.98e+04     | 1.82e+04     | 1.82e+04 |
| 12 | sf      | 2.17      | 1.702 | 1.102        | yes         | 168         | 3.63e+03     | 1.65e+03     | 1.65e+03 |
| 12 | fs      | 5.15      | 2.739 | 2.139        | yes         | 72.1        | 2.31e+04     | 1.1e+04      | 1.1e+04  |

The four attempts and their worst-corner figures are given below. The first three lengthened the gate of a single cell from the first release size, and the fourth is the stack of the chosen cell measured alone.

| attempt | W x L (um) | N  | worst corner | polarity | R (GOhm) | against 10 GOhm  |
| ------- | ---------- | -- | ------------ | -------- | -------- | ---------------- |
| 1       | 0.15 x 5   | 1  | ff_hot       | -0.2 V   | 0.014    | 715x short       |
| 2       | 0.15 x 10  | 1  | ff_hot       | -0.2 V   | 0.0274   | 365x short       |
| 3       | 0.15 x 20  | 1  | ff_hot       | -0.2 V   | 0.0545   | 184x short       |
| 4       | 0.3 x 20   | 1  | ff_hot       | -0.2 V   | 0.0312   | 320x short       |
| 4       | 0.3 x 20   | 4  | ff_hot       | -0.2 V   | 2.5      | 4x short         |
| 4       | 0.3 x 20   | 12 | ff_hot       | -0.2 V   | 14.7     | met, 1.47x above |

A stack divides the 0.2 V, so each cell stays close to its zero-bias resistance, and twelve cells give 14.7 GOhm at ff_hot, the worst corner, which meets the row as it is measured. The stack cannot serve at a sensing node, because every cell of it carries the whole gate current of the input device. The gate current is tunnelling current and changes by a factor of seven over the corners (1.32 pA at ss_hot to 9.38 pA at ff_hot), while the zero-bias resistance of one cell changes by more than four decades (1.63 GOhm at ff_hot to 6.25e4 GOhm at ss_cold). One cell therefore drops 14 mV at ff_hot but 0.26 V at ss_cold, and a stack drops N times as much. The N that gives 10 GOhm at ff_hot makes the drop 1.1 to 3.1 V at tt, ss_cold, ff_cold, sf and fs, and puts A 0.5 to 2.6 V above the supply. At ss_cold the supply of 1.08 V leaves 0.48 V above a gate at 0.60 V, which one cell (0.26 V) fits and two would not at about twice that. A bias side that stays within the supply cannot follow such a drop, so the gate falls by the excess and starves the input device, as the single 0.15 x 10 um cell did in finding T1 of the design review.

The conflict does not show at ff_hot itself. There the stack of twelve drops 0.163 V under 9.38 pA and keeps 15.5 GOhm at its operating point. It is the spread of the cells' resistance over the corners, against a gate current that hardly follows it, that rules out every stack length. N = 4 is already above the supply at ss_cold and fs and still 4 times short of 10 GOhm at ff_hot.

The best figure reached over the four attempts is 14.7 GOhm at ff_hot for the stack of twelve 0.3 x 20 um cells, measured alone, which cannot be biased. Of the cells that can serve at a sensing node, the best is 0.0545 GOhm (0.15 x 20 um, attempt 3), and the drawn cell gives 0.0312 GOhm. The row stays open. Sign-off prints a missed stretch row and gates nothing on it, so the row is listed in `signoff/pending` as `kotori:stretch:pseudo_resistance` with these figures.

### 2.7 Limits of these runs

The runs used the schematic netlist of the cell, not an extracted one. The sg13_lv_pmos model has no substrate terminal, so the well's capacitance and leakage to the substrate at A do not appear, and neither do wiring capacitance at B or the guard ring. The model is the quasi-static PSP card (`rfmode` 0). No mismatch or start-up run of the cell alone was made. The stage's offset over mismatch samples and its start-up are in sections 6.8 and 6.7. The only transient is the charge step at tt for the chosen size, so C_B at the other corners and sizes rests on `.ac` alone, and the noise of the L = 20 um cells, the chosen size among them, has no second source. The stack was run for N = 1, 4 and 12 only, with one input device at a gate level of 0.60 V, and its alone figures rest on the series identity of section 2.6, which was compared with a whole stack at tt and N = 4 only. The `pseudo_resistor` signoff bench was not run for these tables. Its figures on the extracted cell are given in section 2.8.

### 2.8 Extracted cell

The `pseudo_resistor` bench (`benches/pseudo_res/dc.sp`) runs on the netlist that Magic extracts from the layout of `pseudo_res`, at the chosen size, for each corner. It prints `r_gohm` from `.tf` with B 0.2 V above and below A, and the lower value decides. Its figures are given below in GOhm, from `signoff run signoff/capsense_amp.toml --only drc,lvs,pex,spec` on the tree of the commit that makes 0.3 x 20 um the chosen size (`build/signoff/capsense_amp/spec/values.csv`). In the same run drc, lvs and pex passed for `pseudo_res`, and the cell's area is 75.11 um2.

| corner  | +0.2 V   | -0.2 V | schematic +0.2 V (section 2.4) | schematic -0.2 V (section 2.4) |
| ------- | -------- | ------ | ------------------------------ | ------------------------------ |
| tt      | 576      | 1.20   | 567                            | 1.2                            |
| ss_hot  | 1.47     | 0.354  | 1.47                           | 0.354                          |
| ss_cold | 9.38e+04 | 171    | 8.04e+04                       | 170                            |
| ff_hot  | 0.855    | 0.0312 | 0.855                          | 0.0312                         |
| ff_cold | 3.09e+03 | 1.15   | 2.66e+03                       | 1.15                           |
| sf      | 244      | 0.438  | 241                            | 0.438                          |
| fs      | 1.09e+03 | 2.97   | 1.08e+03                       | 2.97                           |

The -0.2 V figures agree with the schematic to three digits, ss_cold aside, which is at the resolution of `.tf`. The +0.2 V figures move by up to 16 percent (ff_cold), again with ss_cold aside. The drawn drain and source diffusions (0.102 um2 and 1.28 um each) now equal the sizes that the kit's subcircuit derives from W, and the difference comes from `pre_layout=0`, which the extraction gives the device and with which the kit's card shortens the gate overlap `lov` and the charge length `dlq`. In an exploratory run of the extracted ff_cold deck, which is not part of the committed benches, the device without `pre_layout=0` gave the schematic's 2.66e+03 GOhm. The bench figure at tt is compared in `tests/test_bench_pseudo_res.py` with an `.ac` run at 1 mHz and with a finite difference of two operating points, each within 10 percent for both polarities.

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

The first stage follows the block diagram of Fang and Xie (section 2, figure 1). An NMOS input pair with NMOS cascodes drives a load of a diode-connected PMOS beside a PMOS current source on each side. The diode carries a small share of the branch current, so the gain gm1/gm_diode is near 10 V/V while the branch current stays high for noise. The gate of INP drives S1N through its cascode, so S1P is the output that rises with INP. The tuning pair (gates CALP and CALN, tail gate VTUNE) is placed on the same outputs, CALP on the side of INP. The sensing nodes are biased through two `pseudo_res` cells from the net A, which a servo drives (section 6).

The stage is built from the Hdl21 module of `kotori_cells/blocks/capsense_amp/stage1.py`, the cell `pseudo_res` and three rppd resistors. The matched-device primitives do not exist yet, so the other devices are placed as unit transistors and have no layout. Every branch is netlisted as the unit device of one finger with `m` equal to its finger count (finding O5). The netlist is `build/netlists/capsense_stage1.spice`.

### 5.2 Sizing

The core is chosen by gm/ID in `kotori_cells/blocks/capsense_amp/sizing.py` and sized by `gmid.size_stage1`, which hands the sizes to the stage generator. The choices are listed below with the sizes that result.

| device  | kind | gm/ID (1/V) | L (um) | current (uA) | fingers | finger (um) | W (um) | VGS (V) | VDSAT (V) |
| ------- | ---- | ----------- | ------ | ------------ | ------- | ----------- | ------ | ------- | --------- |
| input   | nmos | 23          | 0.5    | 25           | 20      | 1.84        | 36.8   | 0.272   | 0.119     |
| cascode | nmos | 24          | 0.5    | 25           | 20      | 2.28        | 45.6   | 0.263   | 0.117     |
| diode   | pmos | 22          | 0.5    | 2            | 4       | 2.03        | 8.12   | 0.378   | 0.118     |
| source  | pmos | 16          | 2      | 23           | 18      | 6.43        | 115.7  | 0.422   | 0.136     |

The input pair is run in weak inversion at a gm/ID of 23, where its drain noise at 1 MHz is close to thermal and its VDSAT is near 4kT/q. The load diode is kept in weak inversion too, because its VSG sets the output level and with it the room left for the tail, the input device and the cascode at ss_cold. The cascode has the input device's length, which gives it a lower VGS than a 0.26 um device at the same gm/ID (0.263 V against 0.327 V in the tables of section 4), so that its gate VCN stays far enough below VDD at ss_hot for the source that feeds the cascode gate's replica. The current source carries 23 uA with the output level as its whole VDS. Its gm/ID of 16 keeps its VDSAT below the diode's VSG at ff_hot, where the source keeps 83 mV (section 6.5). Input-pair fingers are on the 20 nm grid and at least 0.6 um wide (finding L2), so half of one is still a legal finger.

### 5.3 Estimate beside the simulation

The estimate takes gm1 = (gm/ID) ID of the input device and the output conductance gm + gds of the diode, gds of the source and the cascoded gds of the input device, with the diode's gate capacitance at the output. The gain is v(S1P, S1N) over v(INP, INN) at 1 MHz (finding O2). The noise sums the drain noise of the input device, the diode, the source and the share of the cascode's noise that its source capacitance passes at 1 MHz, all on both sides, and refers it to the open-circuit bridge voltage through gm1 and the attenuation 400 fF / (400 fF + C_in), where C_in is Cgg of the input device plus the pseudo-resistor's capacitance at B. The pseudo-resistors add sqrt(2) i_n / (2 pi f 400 fF) at tt and at ff_hot (finding L5). The device terms use the tt tables.

The design bench `benches/stage1/design.sp` runs the schematic with the conditions of the amplifier's testbenches: 10 uA into IBIAS from its own supply, the bridge replaced by half the open-circuit voltage behind 400 fF on each sensing node, CALP and CALN at the input common-mode level and VTUNE at 0. It prints the operating point, the gain at 1 MHz from `.ac` and the noise at 1 MHz from `.noise` referred to the bridge source. The estimate is compared below with the bench at tt. `tests/test_stage1.py` runs the same comparison in CI and fails beyond 2 dB of gain or 25 percent of noise.

| figure                    | estimate | bench | bench / estimate       |
| ------------------------- | -------- | ----- | ---------------------- |
| input gm (uS)             | 574.7    | 569.9 | 0.992                  |
| diode gm (uS)             | 44.0     | 46.8  | 1.064                  |
| output conductance (uS)   | 47.9     | 53.3  | 1.112                  |
| branch current (uA)       | 25.00    | 24.80 | 0.992                  |
| diode current (uA)        | 2.00     | 2.14  | 1.070                  |
| gain at 1 MHz (dB)        | 21.58    | 20.59 | -0.99 dB, within 2 dB  |
| noise at 1 MHz (nV/rtHz)  | 13.87    | 14.55 | 1.049, within 25 %     |

With the tuning pair at its largest trim (section 6.4) the bench gives 20.42 dB and 14.73 nV/rtHz at tt, -1.16 dB and 1.062 times the estimate, which leaves the tuning pair out.

The estimate's noise terms are given below. The input pair and the load source carry nearly all of the noise at tt. The pseudo-resistors add 0.16 nV/rtHz at tt and 3.57 nV/rtHz at ff_hot, which raises the estimate to 14.3 nV/rtHz there. C_in is 113.6 fF, so the bridge keeps 0.779 of its voltage at the inputs (-2.2 dB).

| source                   | nV/rtHz | share of the tt power |
| ------------------------ | ------- | --------------------- |
| input pair               | 9.74    | 49.2 %                |
| load source              | 9.28    | 44.7 %                |
| load diode               | 3.41    | 6.0 %                 |
| cascode                  | 0.012   | 0.0 %                 |
| pseudo-resistors, tt     | 0.16    | 0.0 %                 |
| pseudo-resistors, ff_hot | 3.57    | not in the tt sum     |

The bench's output conductance is 11 percent above the estimate, which accounts for most of the 0.99 dB. The bench's noise is 5 percent above the estimate. The estimate leaves out the shot noise of the gate current in the pseudo-resistors, the body effect on the input device (its source is 0.29 V above the substrate) and the input device's Miller capacitance.

Made by `.venv/bin/python scripts/study_stage1.py --parts stage --markdown` on the tree of the commit that adds section 6. Every figure in sections 5.2 and 5.3 comes from that run.

## 6. Stage-1 bias

### 6.1 Circuit

The bias holds three levels of the first stage at every corner with the gate current of the input devices flowing: the sensing nodes (finding T1), the output common-mode level at the replica of the load diode (finding V1), and the tail current at the tail's own drain voltage (finding V2). It is built from IBIAS alone and contains no ideal element. Its parts are listed below.

| part | devices | function |
| ---- | ------- | -------- |
| reference | `mn_ref_in` (8 input fingers, gate INR) over `mn_ref` (5 tail units), follower `mn_ref_follow`, sink `mn_ref_sink`, capacitor `mn_ref_cap` | IBIAS flows through a replica of the input half-circuit at the input's own current density. The follower drives VBN until `mn_ref` carries the 10 uA at the drain voltage NR, which sits where the real tail's drain does. The tail (25 units) therefore copies it at its own VDS. |
| level divider | `mp_div` (load-diode replica) over three rppd segments `r_div_a`, `r_div_b`, `r_div_c` | The replica sits at the output level S1. The taps VTX and VTT divide that level at 0.647 and 0.323, the targets of the cascode sources and of the tail. Only the ratio of the segments matters, so the rppd spread cancels. |
| level replicas | `mn_tgt` (input replica, gate and drain VTGT, source VTT), `mn_vcn` (cascode replica, gate and drain VCN, source VTX), each fed by 0.5 uA from `mp_tgt`, `mp_vcn` | VTGT is a tail level plus an input VGS, the target of the sensing nodes. VCN puts the cascode sources at VTX. A matched 0.5 uA sink (`mn_tgt_sink`, `mn_vcn_sink`) takes each replica's current out of its tap again. |
| servo | `mn_servo_*`, `mp_servo_*` (2 uA), replica cell `pr_rep` (0.15 um by 20 um) | drives A until the replica sensing node INR sits at VTGT. INR is the gate of `mn_ref_in` and of `mn_servo_n`, half the gate area of one input device, behind a cell of half the width, so that each sensing node sits near INR (section 6.2). |
| load loop | `mn_cm_*`, `mp_cm_*`, replica diode `mp_rep` on a cascoded 2 uA sink | drives VBP until S1P and S1N sit at VREF, so the load diodes carry the replica's 2 uA. |

A replica servo was chosen over a loop through the sensing nodes themselves. The drop across a cell is set by the gate current and the cell's own conduction, and both are copied by a replica at half scale, so the sensing nodes follow INR without a loop through them. The servo's loop then holds a node of about 0.1 pF instead of the 0.5 pF of a sensing node with its bridge, and the bridge signal and the servo's own noise stay out of each other's way. The target VTGT is a replica level rather than a fixed voltage, because the window for the sensing nodes moves with the input device's VGS and the tail's VDSAT. In an exploratory sweep with ideal levels and an earlier 0.26 um cascode, which is not part of the committed benches, the best fixed pair of levels (0.58 V at the inputs, 0.90 V at the cascode gates) kept 70 mV of headroom over nine corners and crossings and left no room for the spread of a reference.

An op of this stage does not settle reliably by itself. The sensing nodes and INR carry pA through resistances of tens of GOhm, and a plain op at -40 C, and at 27 C at sf, ended with gmin stepping on a point that broke KCL at those nodes by nA. Every run therefore starts from a temperature sweep from 125 C, where the cells conduct a thousand times more, to the corner's temperature (`kotori_cells/sim.py`, `settled_nodes`), and its op starts from those voltages and must reproduce INP, INR, A, VBP and VBN within 1 mV. The mismatch deck reads its figure at the end of the same sweep.

### 6.2 Sensing nodes

The sensing-node level is given below at the seven corners and the six crossings that the corner ranges allow: slow transistors at -40 C and 1.32 V, fast at 125 C and 1.08 V, slow with best-case passives and fast with worst-case passives at both temperatures. The window is the range of the input common-mode level over which the tail and the input devices keep 50 mV of headroom, read from their headroom in the same run. The gate current is that of one input device at its own terminal voltages, from a copy of the device in the bench driven by voltage-controlled sources.

| corner       | INP (V) | VTGT (V) | INP less VTGT (mV) | window (V)     | A (V) | A less INP (V) | gate current (pA) |
| ------------ | ------- | -------- | ------------------ | -------------- | ----- | -------------- | ----------------- |
| tt           | 0.615   | 0.611    | +3                 | 0.501 to 0.708 | 0.753 | 0.138          | 3.51              |
| ss_hot       | 0.570   | 0.565    | +5                 | 0.518 to 0.601 | 0.588 | 0.018          | 1.39              |
| ss_cold      | 0.646   | 0.650    | -4                 | 0.570 to 0.706 | 0.909 | 0.262          | 1.95              |
| ff_hot       | 0.586   | 0.564    | +22                | 0.421 to 0.704 | 0.599 | 0.013          | 8.73              |
| ff_cold      | 0.635   | 0.645    | -10                | 0.471 to 0.803 | 0.810 | 0.174          | 7.01              |
| sf           | 0.647   | 0.650    | -4                 | 0.527 to 0.754 | 0.741 | 0.094          | 2.31              |
| fs           | 0.582   | 0.574    | +7                 | 0.476 to 0.664 | 0.761 | 0.180          | 5.38              |
| ss_cold_1v32 | 0.738   | 0.732    | +6                 | 0.575 to 0.865 | 1.001 | 0.263          | 1.97              |
| ff_hot_1v08  | 0.495   | 0.482    | +13                | 0.416 to 0.546 | 0.508 | 0.013          | 9.11              |
| ss_hot_bcs   | 0.563   | 0.558    | +5                 | 0.518 to 0.591 | 0.581 | 0.018          | 1.39              |
| ss_cold_bcs  | 0.639   | 0.643    | -4                 | 0.569 to 0.697 | 0.901 | 0.262          | 1.94              |
| ff_hot_wcs   | 0.593   | 0.571    | +22                | 0.422 to 0.714 | 0.605 | 0.013          | 8.74              |
| ff_cold_wcs  | 0.642   | 0.652    | -10                | 0.472 to 0.812 | 0.816 | 0.174          | 7.04              |

The sensing nodes sit within 22 mV of VTGT and inside their window everywhere. The drop from A moves from 13 mV at 125 C to 0.26 V at -40 C, which the servo takes up. The largest error is at ff_hot, where A sits only 13 mV above the nodes and so far below the level at which the servo's amplifier is balanced that its loop gain of 24 dB (section 6.6) leaves about 22 mV. The gate current moves by a factor of seven over the corners, from 1.39 pA at ss_hot to 9.11 pA at ff_hot with 1.08 V.

The gate current of the op is compared below with a second simulation of another kind at tt: a transient of the same device with its drain and source held at the op's voltages and its gate left on 100 pF from the op's gate voltage, the current read from the slope of the gate over the second half of 10 ms. `tests/test_stage1.py` holds the two within 10 percent.

| op (pA) | transient (pA) | transient / op | gate moved (mV) |
| ------- | -------------- | -------------- | --------------- |
| 3.506   | 3.466          | 0.989          | 0.35            |

### 6.3 Tuning pair at the largest trim

The largest trim setting is the VTUNE at which the calibration drive cancels the 1 fF sensor offset. CALP and CALN swing 50 mV each in antiphase (100 mV differential) and the 1 fF imbalance gives 5 mV of open-circuit bridge voltage, so the gain from CALP less CALN must be 0.05 of the gain from the bridge voltage. The script finds that VTUNE at each corner by bisection on the two `.ac` gains at 1 MHz. It lies between 0.089 V (ff_hot) and 0.301 V (ss_cold), where the tuning tail carries 1.39 to 1.47 uA.

### 6.4 Gain and current at each corner

The design bench is given below at every corner and crossing with the tuning pair off and at its largest trim. The stage current is the tail, the tail of the load loop and the tuning tail. The bias current is the rest of the VDD current together with the 10 uA of the reference, against the budgets of 60 and 30 uA.

| corner       | gain off (dB) | gain on (dB) | noise off (nV/rtHz) | diode (uA) | tail (uA) | stage off (uA) | stage on (uA) | bias (uA) |
| ------------ | ------------- | ------------ | ------------------- | ---------- | --------- | -------------- | ------------- | --------- |
| tt           | 20.59         | 20.42        | 14.55               | 2.14       | 49.6      | 51.7           | 53.2          | 22.0      |
| ss_hot       | 20.03         | 19.82        | 19.27               | 2.14       | 49.4      | 51.4           | 52.9          | 21.3      |
| ss_cold      | 20.69         | 20.52        | 11.92               | 2.16       | 49.5      | 51.4           | 52.9          | 21.3      |
| ff_hot       | 20.03         | 19.88        | 19.25               | 2.15       | 49.9      | 52.4           | 53.6          | 23.0      |
| ff_cold      | 20.87         | 20.75        | 11.66               | 2.14       | 49.3      | 51.6           | 53.0          | 22.9      |
| sf           | 20.54         | 20.38        | 14.56               | 2.14       | 49.4      | 51.5           | 52.9          | 22.1      |
| fs           | 20.66         | 20.49        | 14.52               | 2.14       | 49.7      | 51.9           | 53.3          | 21.9      |
| ss_cold_1v32 | 20.80         | 20.66        | 11.75               | 2.15       | 49.9      | 52.0           | 53.4          | 22.0      |
| ff_hot_1v08  | 19.90         | 19.74        | 19.50               | 2.15       | 49.6      | 52.0           | 53.2          | 22.1      |
| ss_hot_bcs   | 20.04         | 19.82        | 19.29               | 2.14       | 49.4      | 51.4           | 52.8          | 21.8      |
| ss_cold_bcs  | 20.69         | 20.52        | 11.93               | 2.16       | 49.5      | 51.4           | 52.8          | 21.8      |
| ff_hot_wcs   | 20.02         | 19.88        | 19.24               | 2.15       | 49.9      | 52.4           | 53.6          | 22.3      |
| ff_cold_wcs  | 20.87         | 20.75        | 11.66               | 2.14       | 49.4      | 51.6           | 53.0          | 22.2      |

The stage-1 gain stays within 19.7 to 20.9 dB, inside the 16 to 24 dB of the `stage1_gain` row, with the tuning pair off and on, and its real part is positive everywhere, so S1P rises with INP. The load loop holds the diode at 2.14 to 2.16 uA, and the reference holds the tail at 49.3 to 49.9 uA. The stage draws at most 53.6 uA with the tuning pair on (ff_hot), against 63.1 uA with the tuning pair off before this bias, and the bias at most 23.0 uA. The noise is highest at 125 C, 19.5 nV/rtHz.

### 6.5 Headroom

The headroom |VDS| less VDSAT of every stacked device of the stage and its bias is given below in mV at ss_cold, ss_hot and ff_hot with the tuning pair off and on (finding B3), with VDSAT from the PSP model. The last column is the least over all thirteen corners and crossings, off and on. The tuning pair is judged only when it carries current.

| device          | ss_cold | ss_cold on | ss_hot | ss_hot on | ff_hot | ff_hot on | least, every run |
| --------------- | ------- | ---------- | ------ | --------- | ------ | --------- | ---------------- |
| mn_tail         | 127     | 127        | 102    | 102       | 215    | 215       | 95               |
| mn_in_p         | 110     | 110        | 80     | 80        | 168    | 168       | 78               |
| mn_cas_p        | 91      | 91         | 78     | 78        | 217    | 217       | 78               |
| mp_source_p     | 351     | 350        | 181    | 181       | 84     | 83        | 83               |
| mn_tune_tail    |         | 182        |        | 187       |        | 302       | 176              |
| mn_tune_p       |         | 257        |        | 248       |        | 469       | 248              |
| mn_cm_tail      | 78      | 78         | 138    | 138       | 502    | 502       | 78               |
| mn_cm_p         | 325     | 325        | 227    | 227       | 191    | 191       | 168              |
| mn_cm_ref       | 255     | 254        | 119    | 117       | 89     | 87        | 62               |
| mp_cm_out       | 408     | 410        | 268    | 271       | 170    | 172       | 169              |
| mn_ref          | 138     | 138        | 121    | 121       | 210    | 210       | 115              |
| mn_ref_in       | 626     | 626        | 421    | 421       | 99     | 99        | 92               |
| mn_ref_follow   | 504     | 504        | 486    | 486       | 838    | 838       | 486              |
| mn_pref         | 177     | 177        | 142    | 142       | 233    | 233       | 136              |
| mn_pref_cas     | 197     | 197        | 187    | 187       | 440    | 440       | 187              |
| mn_rep          | 179     | 179        | 146    | 146       | 235    | 235       | 140              |
| mn_rep_cas      | 245     | 245        | 267    | 267       | 521    | 521       | 245              |
| mn_tgt_sink     | 132     | 132        | 95     | 95        | 186    | 186       | 89               |
| mn_vcn_sink     | 335     | 335        | 332    | 332       | 522    | 522       | 322              |
| mp_tgt          | 311     | 311        | 335    | 335       | 578    | 578       | 311              |
| mp_vcn          | 97      | 97         | 84     | 84        | 216    | 216       | 84               |
| mn_servo_tail   | 146     | 146        | 110    | 110       | 210    | 210       | 104              |
| mn_servo_p      | 256     | 256        | 267    | 267       | 509    | 509       | 256              |
| mn_servo_n      | 567     | 567        | 156    | 156       | 66     | 66        | 54               |
| mp_servo_o      | 68      | 68         | 331    | 331       | 562    | 562       | 68               |

Every device keeps 50 mV or more at every corner and crossing. The least figures are the servo's input device at ff_hot with 1.08 V (54 mV), where A sits just above the sensing nodes, and the load loop's reference device (62 mV). In the core the input device and the cascode keep 78 mV at ss_hot, where the divider shares the room between them and the tail keeps 102 mV.

### 6.6 Loop stability

The three loops were opened at a gate with Middlebrook's double injection, a voltage source in series with the gate and a current source on the driving net, in two `.ac` runs from 1 uHz to 1 GHz with the model's own node capacitances (`kotori_cells/design/bias_loops.py`, `benches/stage1/loop.sp`). Each loop is opened where all of its paths pass: the servo at the gates of `mn_servo_n` and `mn_ref_in` together, the load loop at the gates of both load sources, and the reference loop at the gate of the follower. The schematic models have no NWell to substrate, so the servo is also run with 74.1 fF on A, the zero-bias capacitance of the three cells' wells. Their area and perimeter come from the built cells, and the capacitance per area and per perimeter from the kit's NWell diode models (99.77 aF/um2 from `dsub_2kv_mod` in `sg13g2_esd.lib`, 471.3 aF/um from `ddnwpsub` in `diodes.lib`), because the Magic extraction file gives none. The least figures over the thirteen corners and crossings are given below.

| loop                  | least DC loop gain (dB) | least unity gain (MHz) | least phase margin (deg) | at           |
| --------------------- | ----------------------- | ---------------------- | ------------------------ | ------------ |
| servo                 | 23.95 (ss_hot)          | 11.4 (ff_hot_1v08)     | 103.5                    | ss_cold_1v32 |
| servo, 74.1 fF at A   | 23.95 (ss_hot)          | 3.73 (ff_hot_1v08)     | 110.0                    | ss_cold_1v32 |
| load common-mode loop | 45.64 (ff_hot_1v08)     | 2.42 (ss_hot)          | 73.4                     | fs           |
| reference             | 35.08 (ff_hot_1v08)     | 1.05 (ff_hot_1v08)     | 72.4                     | ff_cold_wcs  |

In the servo the replica cell's own gate capacitance, from INR to A, follows the pole at INR with a zero, so the loop gain flattens above that pole and the crossing is set by the servo amplifier's output pole at A, with a phase margin above 90 degrees. The reference loop has two poles near 1 MHz, at VBN and IBIAS. Without `mn_ref_cap` the same bench gave it 18.2 to 21.7 degrees on the tree before the capacitor was added. The MOS capacitor `mn_ref_cap` (four 10 um by 10 um units, about 3 pF) on IBIAS makes that node dominant. An ideal 2 pF there gave 54 to 58 degrees in an exploratory run, which is not part of the committed benches.

The servo's DC loop gain is compared with the gm/gds of its amplifier from the op at tt in `tests/test_bias_loops.py` (25.86 dB against 27.72 dB, within a factor of 1.4).

### 6.7 Power-up

The stage was started from VDD = 0, with VDD and the IBIAS supply ramping to the corner's supply in 1 us, and every net was timed to within 1 mV of the settled op. The times are given below in ms.

| corner  | run (ms) | max step (us) | INP, INN | A     | VBP   | VCN     | VBN     | S1P, S1N |
| ------- | -------- | ------------- | -------- | ----- | ----- | ------- | ------- | -------- |
| ss_cold | 100      | 10            | 16.2     | 0.872 | 0.962 | 0.0036  | 0.0032  | 0.0044   |
| ff_hot  | 10       | 1             | 2.26     | 0.080 | 0.435 | 0.0013  | 0.0011  | 0.0023   |

The sensing nodes are the slowest, 16.2 ms at ss_cold, because they charge through their cells from A. The bias levels settle within 1 ms. At the end of each run every net lies within 0.1 mV of the settled op.

### 6.8 Offset

The stage-1 offset is v(S1P) less v(S1N) at tt, over fixed-seed samples of the kit's mismatch section (`benches/stage1/mismatch.sp`, `kotori_cells/design/mismatch.py`). Each sample is one ngspice run with `.options seed=N` for seeds 1 to N (finding V5), and `tests/test_mismatch.py` runs one seed twice and expects the same figure. The hand calculation sums the kit's Pelgrom terms of each device in power, with the kit's threshold, mobility, width and length sigmas. A threshold shift of a sensing-node cell, or of an input device, reaches the effective gate drive only by 0.60, because the input gate's own conductance (75.4 pS in the differential mode) loads the cell's 113 pS. The terms for the chosen 0.3 um by 20 um cell are given below.

| term                        | sigma at S1P less S1N (mV) | share of the power |
| --------------------------- | -------------------------- | ------------------ |
| input pair                  | 8.81                       | 46.9 %             |
| sensing-node cells          | 8.14                       | 40.0 %             |
| sensing-node cell width     | 4.10                       | 10.1 %             |
| load sources                | 1.57                       | 1.5 %              |
| load diodes                 | 1.39                       | 1.2 %              |
| cascodes                    | 0.71                       | 0.3 %              |
| tuning pair, off            | 0.003                      | 0.0 %              |
| total                       | 12.87                      |                    |

The hand figure is 38.6 mV at 3 sigma for the 0.3 um by 20 um cell and 69.8 mV for the former 0.15 um by 10 um cell, against the design target of 70 mV (finding T4). The larger cell was kept because the smaller one sits at the target itself, with no room for the redraw of a 40-sample figure that finding T4 describes. The samples are given below.

| samples | seeds     | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | hand sigma (mV) |
| ------- | --------- | --------- | ---------- | ------------------- | ------------------- | --------------- |
| 40      | 1 to 40   | -1.80     | 10.79      | -34.2               | 30.6                | 12.87           |
| 300     | 1 to 300  | -0.23     | 12.44      | -37.6               | 37.1                | 12.87           |

The 300-sample sigma is 0.967 of the hand figure and the 40-sample sigma 0.839, within the sampling error of about 4 and 11 percent. The largest end is 37.6 mV over 300 samples and 34.2 mV over 40, within the 100 mV of the `stage1_offset` row and the 70 mV target.

### 6.9 Noise of the bias

The `.noise` run of the design bench gives each device's share of the output noise at 1 MHz. The bias, its three loops and the level network together carry at most 1.1e-5 of the output noise power at any corner or crossing, because they act on both sides alike. The sensing-node cells carry 0.3 to 4.0 percent, highest at ff_hot.

### 6.10 Runs and limits

Sections 6.2 to 6.5 and 6.9 were made by `.venv/bin/python scripts/study_stage1.py --parts stage --markdown`, section 6.6 and 6.7 by `--parts loops` and section 6.8 by `--parts offset`, on the tree of the commit that adds this section. The stack of section 2.6 comes from `--parts stack`. The runs used the schematic netlist. Wiring capacitance, the NWell capacitance at A outside the one servo row, and the well leakage are not in them, and the offset was sampled at tt only. The headroom of the extracted stage and the `[[goal]]` bounds of the op bench follow in step 3c of the release plan. The level divider uses rppd resistors, for which no primitive exists yet.

## 7. Matched-device arrays

`DiffPair`, `Mirror` and `CascodeStack` are drawn by one engine, `kotori_cells/primitives/array.py`. Each finger is one SG13_dev PCell with `ng` = 1 and `w` equal to the finger width. Fingers are placed at a pitch of L + 0.38 um, so that the second diffusion column of one finger lies exactly on the first column of the next and the diffusion is shared along the row. The fingers of a row are grouped into units that start and end on the source, so every row starts and ends on a source column and its dummies share that column.

### 7.1 Construction

The parts of every array cell are listed below.

| part | drawing |
| ---- | ------- |
| fingers | kit PCell `nmos` or `pmos`, one for each finger, shared diffusion columns |
| dummies | `dummies` fingers at both ends of every row, both columns on S, gates strapped on Metal1 to the guard ring, so they are held off |
| source and drains | each column's Metal1 runs down under the row into a channel of Metal2 buses, with Via1 on its own bus; every column runs the whole depth of the channel, so every bus is crossed by the same columns |
| gates | neighbouring fingers of one gate net are joined by a poly bar above the row with one contact; a Metal1 pad runs up through a channel of Metal2 gate buses, with Via1 on its own bus |
| trunks | Metal3 at the left and right sides, Via2 onto every bus of the net; the port labels are on Metal3 |
| ring | `GuardRingP` for NMOS, on VSS, or `GuardRingN` for PMOS, on VDD, 0.34 um wide with a contact pitch of 0.5 um, 0.6 um outside the trunks; a PMOS array lies in one NWell with the ring's well, so the ring ties the bulk |

Every bus channel and gate channel begins and ends with a source bus. Each net of one side then has the matching net of the other side on one hand and a source bus on the other, and no bus lies next to a bus of the row below. In the first drawing of `input_pair` the drain bus of A in the upper row lay next to the gate bus of B in the lower row, and the extracted coupling from DA to GB was 2.92 fF against 0.33 fF from DB to GA. With the source buses every pair of terms agrees within 3 percent (section 8.3).

The schematic places each branch as the unit device with `m` equal to its unit count (finding O5). The unit device has `w` equal to the finger width times its fingers and `ng` equal to its fingers, because in the kit's models `w` is the total width that `ng` divides. Magic extracts every finger as a device of its own, and netgen merges parallel fingers before it compares the total width. The dummies are one device with drain and source on S, gate and bulk on the ring net, and `m` = 2 x rows x dummies. A change of a single schematic width by 2 percent was refused by the lvs check in a scratch run, so the check compares sizes.

The latch-up rules (LU.a for P+ Activ in NWell, LU.b for N+ Activ in the substrate) allow 20 um from any diffusion to a tie. The arrays have no tie but the ring, so an array with any row's diffusion farther than 20 um from the ring is refused before anything is drawn, naming the array's size. `tests/test_array_parameters.py` grows a pair and a mirror one grid step at a time until they are refused, and measures on the drawn GDS that the last accepted size lies within 20 um and the first refused one beyond it.

### 7.2 Parameter ranges

Every parameter is checked when the primitive is made, and a refused value raises `ValueError` naming the parameter and its range, with no file written. The ranges are given below.

| parameter | `DiffPair` | `Mirror` | `CascodeStack` |
| --------- | ---------- | -------- | -------------- |
| kind | nmos, pmos | nmos, pmos | nmos, pmos |
| finger (um) | 0.6 to 10 on the 20 nm grid, or 0.3 to 10 on the 10 nm grid with `input_pair=False` | 0.3 to 10, 10 nm grid | 0.3 to 10, 10 nm grid |
| L (um) | 0.13 to 10, 10 nm grid | 0.13 to 10, 10 nm grid | `l_main`, `l_cascode` 0.13 to 10, 10 nm grid |
| fingers | 4 to 64 a side, a multiple of 2 x rows | `unit_fingers` 2 to 8, even | 2 to 32 a half, even |
| rows | 1 to 8 | 1 to 8, dividing the unit count | 1 |
| dummies | 1 to 4 at each end | 1 to 4 at each end | 1 to 4 at each end |
| other | | `ratios` of 1 to 64 for 1 to 8 outputs, `reference_units` 1 to 16, output `names` | |

Each primitive is drawn at the least and the largest of its ranges by `make signoff-samples` and judged by `signoff run signoff/primitives.toml --only drc`. The samples are given below.

| sample | primitive and values |
| ------ | -------------------- |
| sample_pair_n_least | DiffPair nmos, finger 0.6, L 0.13, 4 fingers, 1 row, 1 dummy |
| sample_pair_p_least | DiffPair pmos, finger 0.3 (`input_pair=False`), L 0.13, 4 fingers, 2 rows, 1 dummy |
| sample_pair_n_largest, sample_pair_p_largest | DiffPair, finger 10, L 10, 4 fingers, 1 row, 4 dummies |
| sample_pair_n_most | DiffPair nmos, finger 0.6, L 0.13, 64 fingers, 8 rows |
| sample_mirror_n_least, sample_mirror_p_least | Mirror, finger 0.3, L 0.13, 2 unit fingers, ratio 1 |
| sample_mirror_n_largest, sample_mirror_p_largest | Mirror, finger 10, L 10, ratio 1, 4 dummies |
| sample_mirror_n_most | Mirror nmos, finger 0.3, L 0.13, 8 unit fingers, ratios 64 and seven of 1, 8 rows |
| sample_mirror_p_most | Mirror pmos, finger 0.3, L 0.13, ratios 1 and 2, 16 reference units, 8 rows |
| sample_cascode_n_least, sample_cascode_p_least | CascodeStack, finger 0.3, L 0.13 and 0.13, 2 fingers |
| sample_cascode_n_largest, sample_cascode_p_largest | CascodeStack, finger 10, L 10 and 10, 2 fingers, 4 dummies |
| sample_cascode_n_most | CascodeStack nmos, finger 0.3, L 0.13 and 10, 32 fingers |

## 8. Differential pair

### 8.1 Floorplan

A `DiffPair` holds two devices, A and B, on one source S. A unit is two fingers about one drain column (S g D g S), and the units of a row follow the pattern ABBA. Odd rows exchange A and B. The centroids of A and B then coincide in both axes whenever each row holds an even number of units a side, or the row count is even, and other counts are refused. The buses and gate buses of odd rows are exchanged too, so each side sees the same wiring over the whole cell. The drains DA and DB, the gates GA and GB and S are ports, with the ring net (VSS or VDD).

An input-pair finger is at least 0.6 um wide and on the 20 nm grid, so that half a finger is still a legal finger (finding L2) and the input_w_halved fault draws a real device. A pair that is not an input pair is made with `input_pair=False` and takes any finger from 0.3 um on the 10 nm grid.

The finger pattern of `input_pair` is shown below, with A and B in two colours and the dummies in grey.

![input_pair finger pattern](img/input_pair.svg)

### 8.2 Cells at the stage-1 sizes

The cells below take their sizes from `kotori_cells/blocks/capsense_amp/sizing.py` (`input_pair()` and `load_diodes()`), so a change of the stage-1 sizing reaches the layout without new drawing.

| cell | stage-1 devices | kind | finger (um) | L (um) | fingers a side | rows | dummies | ring |
| ---- | --------------- | ---- | ----------- | ------ | -------------- | ---- | ------- | ---- |
| input_pair | mn_in_p, mn_in_n | nmos | 1.84 | 0.5 | 20 | 2 | 1 | P+ on VSS |
| load_diodes | mp_diode_p, mp_diode_n | pmos | 2.03 | 0.5 | 4 | 1 | 1 | N-well on VDD |

`load_diodes` is the PMOS pair in which `GuardRingN` is first judged by lvs. Its finger of 2.03 um is off the 20 nm grid, so it is made with `input_pair=False`. The stage-1 load sources (18 fingers a side) have an odd unit count a side and no common centroid in this pattern, so they are left to step 3c, where the sizing must give them an even count.

### 8.3 Extracted wiring

The wiring capacitances of the extracted cells are given below in fF, from `build/signoff/capsense_amp/netlists/*.spice` of the run in section 11. Each row pairs a term of side A with the matching term of side B.

| cell | term of A | fF | term of B | fF |
| ---- | --------- | -- | --------- | -- |
| input_pair | DA to GA | 1.71 | DB to GB | 1.71 |
| input_pair | DA to GB | 0.16 | DB to GA | 0.17 |
| input_pair | DA to S | 14.11 | DB to S | 14.17 |
| input_pair | DA to VSS | 1.37 | DB to VSS | 1.41 |
| input_pair | GA to S | 12.18 | GB to S | 11.96 |
| input_pair | GA to VSS | 5.82 | GB to VSS | 5.77 |
| load_diodes | DA to S | 3.57 | DB to S | 3.57 |
| load_diodes | GA to S | 2.98 | GB to S | 2.97 |
| load_diodes | GA to VDD | 1.36 | GB to VDD | 1.22 |

The remaining difference of 0.14 fF from the gates of `load_diodes` to VDD comes from the one-row cell, in which the gate buses lie at different heights under the ring.

### 8.4 Centroids

The centroid of each side, in um from the centre of all active fingers, is given below from `.venv/bin/python scripts/draw_floorplans.py --centroids`. `tests/test_arrays.py` checks the same on the drawn GDS, through an extraction by KLayout that is independent of the generator's own plan.

| cell | side | fingers | centroid x (um) | centroid y (um) |
| ---- | ---- | ------- | --------------- | --------------- |
| input_pair | A | 20 | 0.000 | 0.000 |
| input_pair | B | 20 | 0.000 | 0.000 |
| load_diodes | A | 4 | 0.000 | 0.000 |
| load_diodes | B | 4 | 0.000 | 0.000 |

## 9. Current mirror

### 9.1 Floorplan

A `Mirror` holds a diode-connected reference REF and up to eight outputs on one source S, each a whole number of units. A unit is `unit_fingers` fingers on one drain net between two source columns. The units are placed on a grid of rows by `spread()`, in pairs that are point-symmetric about the centre of the grid. A branch with an odd count takes the centre slot where there is one, the reference first, and two branches with odd counts share a pair otherwise. The remaining pairs go out from the centre, each to the branch with the largest share still to place, so every branch reaches from the middle to the edge. A branch with an even count therefore has its centroid at the centre. Every branch is netlisted as the unit device with `m` equal to its unit count (finding O5).

The finger pattern of `tail_mirror` is shown below, each branch in its own colour.

![tail_mirror finger pattern](img/tail_mirror.svg)

### 9.2 Cell at the stage-1 sizes

`tail_mirror` holds the VBN branches of the stage-1 bias that share the 4.8 um by 2 um unit (`tail_mirror()` in the sizing module). Each unit is drawn as two fingers of 2.4 um, so that it starts and ends on its source. The branches are listed below.

| branch | stage-1 device | units |
| ------ | -------------- | ----- |
| REF | mn_ref_sink, the diode that the follower drives | 1 |
| NR | mn_ref, tail of the reference replica | 5 |
| TAIL | mn_tail, tail of the input pair | 25 |
| SERVO_TAIL | mn_servo_tail | 1 |
| CTAIL | mn_cm_tail | 1 |

The 33 units lie in 3 rows of 11 with one dummy at each end. The two 2 uA sinks on VBN, mn_pref and mn_rep, are the main devices of `bias_sinks` (section 10). The slots are ranked by their distance from the centre in um, with the unit pitch of 4.76 um across and the row pitch up, and every row has the channels of the fullest row, so the rows lie at one pitch of 7.15 um. The placement and the centroids are given below, the rows from the bottom, from the run of section 8.4.

| row | units from left to right |
| --- | ------------------------ |
| 1 | TAIL x 5, NR, TAIL x 5 |
| 2 | TAIL, NR, TAIL, NR, SERVO_TAIL, REF, CTAIL, NR, TAIL, NR, TAIL |
| 3 | TAIL x 11 |

| branch | fingers | centroid x (um) | centroid y (um) |
| ------ | ------- | --------------- | --------------- |
| REF | 2 | 0.000 | 0.000 |
| TAIL | 50 | 0.000 | 0.286 |
| NR | 10 | 0.000 | -1.430 |
| SERVO_TAIL | 2 | -4.760 | 0.000 |
| CTAIL | 2 | 4.760 | 0.000 |

Five of the branches have odd counts, and only one of them, the reference, can take the centre. SERVO_TAIL and CTAIL, one unit each, share the pair beside it and lie one unit pitch to either side. NR and TAIL share the pair at the middle of the outer rows, which moves NR by a fifth of the row pitch. In the first drawing the rows held only the buses of their own branches, so the rows lay at uneven pitches and a branch placed symmetrically by slot was 0.275 um off the centre in um. The channels are now equal in every row.

## 10. Cascode stack

### 10.1 Floorplan

A `CascodeStack` holds two halves, A and B, each a main device in series with its cascode on one strip of diffusion. A unit is four fingers, main, cascode, cascode, main, about one drain column (S m X c D c X m S), so the node X between main and cascode is a diffusion column shared by the two devices. The units of A are placed on the left and those of B on the right, and each unit is symmetric about its drain, so B is A's mirror image. The main gates G, the cascode gates GC and S are shared by both halves and are ports with DA and DB. The two X columns of a unit are joined by a Metal2 bus for each half (XA and XB), which is what the schematic's one internal node for each half needs.

The finger pattern of `bias_sinks` is shown below.

![bias_sinks finger pattern](img/bias_sinks.svg)

### 10.2 Cell at the stage-1 sizes

`bias_sinks` holds the two cascoded 2 uA sinks of the stage-1 bias (`bias_sinks()` in the sizing module). Half A is mn_pref under mn_pref_cas (drain VBPB), half B is mn_rep under mn_rep_cas (drain VREF). The main devices are 4.8 um by 2 um and the cascodes 4.8 um by 1 um, each drawn as two fingers of 2.4 um, with G on VBN and GC on VTGT.

The extracted wiring of the two halves agrees, as given below in fF from the run of section 11.

| term of A | fF | term of B | fF |
| --------- | -- | --------- | -- |
| DA to XA | 5.29 | DB to XB | 5.26 |
| DA to S | 0.33 | DB to S | 0.33 |
| XA to S | 5.38 | XB to S | 5.38 |
| XA to VSS | 0.68 | XB to VSS | 0.71 |
| XA to G | 0.20 | XB to G | 0.20 |

## 11. Runs of the array cells

`signoff run signoff/capsense_amp.toml` judged the four cells of sections 8 to 10 in drc, lvs and pex, with the ports listed below, on the tree of the commit that adds this section. All passed. The areas and the total wiring capacitance are the run's figures.

| cell | ports | area (um2) | wiring (fF) |
| ---- | ----- | ---------- | ----------- |
| input_pair | DA DB GA GB S VSS | 404.99 | 98.54 |
| load_diodes | DA DB GA GB S VDD | 143.62 | 27.87 |
| tail_mirror | REF NR TAIL SERVO_TAIL CTAIL S VSS | 1469.29 | 222.25 |
| bias_sinks | DA DB G GC S VSS | 260.94 | 48.21 |

In the same tree `signoff run signoff/primitives.toml --only drc` passed for all 26 samples, the 16 of section 7.2 among them.
