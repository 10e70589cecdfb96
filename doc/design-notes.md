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

The high-pass corner of the chosen size is at most 159 Hz (ff_hot), far below 100 kHz. Its 13.79 fF at B at ff_hot costs about 2.2 percent of the signal beside the 600 fF of bridge and amplifier input, against 0.5 percent for 0.15 x 10 um, and the two cells take 150 um2. The slowest corner is ss_cold, where the high-pass corner at zero bias is 2 to 4 mHz for every size. In the stage the gate current biases the cell forward, and the sensing nodes settle from power-up in 16 ms there (section 6.7).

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

The fourth attempt puts N cells in series, each in its own well tied to its own source and with every A side toward the bias side. The stack is measured in `benches/pseudo_res/stack.sp` with the gate current of one stage-1 input device flowing through it. The device is the input device of section 5.2 (20 fingers of 1.84 um, L = 0.5 um, netlisted as its unit finger with m = 20), with its source on an ideal 25 uA sink and its drain 0.3 V above its source. An ideal servo (a voltage-controlled source of gain 1e6) drives A so that G sits at 0.60 V (`--level` of the study), inside the range of 0.495 to 0.738 V at which the stage's bias held its sensing nodes over the corners and crossings when the stack was run. With the sizing of section 5.4 the range is 0.480 to 0.730 V (section 6.2). The deck prints the gate current, the drop from A to G and the stack's incremental resistance there from `.tf` with G held by the servo.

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

The first stage is sized from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos before it is simulated. `scripts/characterise_gmid.py` (`make gmid-tables`) writes them into `kotori_cells/gmid_tables/` from ngspice runs at tt and 27 C, one thread for each run, through the run-time `.spiceinit` of `pdk.py`. The device is 5 um wide with one finger, source and bulk at 0 V, for L of 0.13, 0.18, 0.26, 0.5, 1 and 2 um and |VDS| of 0.3 and 0.6 V, with |VGS| swept from 0.10 to 1.20 V in 20 mV steps. The columns are listed below.

| column  | figure                                                        | source                         |
| ------- | ------------------------------------------------------------- | ------------------------------ |
| gm_id   | gm / ID, 1/V                                                  | PSP `gm` and `ids` after `op`  |
| id_w    | ID / W, A/um                                                  | PSP `ids`                      |
| gds_id  | gds / ID, 1/V                                                 | PSP `gds`                      |
| cgg_w   | Cgg / W, F/um                                                 | PSP `cgg`, `cgsol` and `cgdol` |
| sid_w   | drain-current noise density at 1 MHz / W, A^2/Hz per um       | `.noise` on the drain current  |
| vdsat_v | saturation voltage, V                                         | PSP `vdss`                     |

PSP's own `cgg` holds only the intrinsic part, so the overlap capacitances `cgsol` and `cgdol` are added, and `cgg_w` is the whole capacitance that drives the gate. Without them the input capacitance of the first stage came out 45 fF low. `tests/test_gmid.py` compares the column with the gate admittance from `.ac` at one point of each device, and `gds_id` with a finite difference of two operating points, each within 5 percent.

The noise column is taken from `.noise`, because at 1 MHz flicker noise is still a large part of the drain noise (finding B4 of the design review of the first release plan). The script compares each `.noise` point with the model's own thermal density plus its flicker density at 1 Hz divided by 10^6, refuses the run beyond 10 percent, and prints the largest difference. `make gmid-tables` on the tree of the commit that adds the printed difference gave 0.43 percent over the 1344 points, at the 2 um PMOS with VDS 0.6 V and VGS 0.1 V. The pseudo-resistor table `pseudo_res.csv` in the same folder holds the short-circuit current noise into B at 1 MHz, R0 and the capacitance at B of the sensing-node cell at tt and ff_hot. Only the estimate in `kotori_cells/design/gmid.py` reads it.

The excess of the drain noise over the channel's thermal noise 4kT gm is given below at VDS 0.3 V, as sid_w / (4kT gm_id id_w) at 27 C from `Table.at` on the committed tables. Short devices are dominated by flicker noise even at 1 MHz, and so are PMOS devices at any length.

| device | L (um) | gm/ID 22 | gm/ID 15 | gm/ID 10 |
| ------ | ------ | -------- | -------- | -------- |
| nmos   | 0.13   | 1.74     | 5.64     | 12.9     |
| nmos   | 0.26   | 1.56     | 3.77     | 7.47     |
| nmos   | 0.5    | 1.07     | 1.95     | 3.46     |
| nmos   | 2      | 0.72     | 0.84     | 0.98     |
| pmos   | 0.5    | 1.60     | 2.28     | 3.47     |
| pmos   | 2      | 1.30     | 1.43     | 1.58     |

`kotori_cells/gmid.py` reads the tables and interpolates at a chosen gm/ID or ID/W along the part of each curve where gm/ID falls with VGS, and linearly in VDS between the two curves. A length that is not tabulated, a VDS outside 0.3 to 0.6 V and a gm/ID or ID/W beyond the curve are refused, as is a table that is missing, garbled or not written by the script. `tests/test_gmid.py` compares one table point of each device with a finite difference of two ngspice operating points (gm/ID within 2 percent), and `tests/test_characterise_gmid.py` regenerates one point of each table and compares every column within 0.1 percent.

## 5. First stage

### 5.1 Circuit

The first stage follows the block diagram of Fang and Xie (section 2, figure 1). An NMOS input pair with NMOS cascodes drives a load of a diode-connected PMOS beside a PMOS current source on each side. The diode carries a small share of the branch current, so the gain gm1/gm_diode is near 10 V/V while the branch current stays high for noise. The gate of INP drives S1N through its cascode, so S1P is the output that rises with INP. The tuning pair (gates CALP and CALN, tail gate VTUNE) is placed on the same outputs, CALP on the side of INP. The sensing nodes are biased through two `pseudo_res` cells from the net A, which a servo drives (section 6).

The stage is drawn in the top cell `capsense_amp` (section 13) from the library's primitives. The input pair with its cascodes, the load diodes, the servo pair and the tuning pair are `DiffPair` cells, the load sources and the bias devices are `Mirror` cells and one `CascodeStack`, the level divider is a `Resistor` and the sensing nodes are `pseudo_res` cells. The flat schematic module `capsense_stage1` is generated from the same list of drawn cells (`parts()` in `kotori_cells/blocks/capsense_amp/stage1.py`). It contains every device of those cells, dummies included, under the names that the design benches probe (`mn_in_p`, `mn_tail` and so on). Every branch is netlisted as a unit of two fingers (ng = 2, w twice the finger) with `m` equal to its unit count (finding O5). The netlist is `build/netlists/capsense_stage1.spice`.

### 5.2 Sizing

The core is chosen by gm/ID in `kotori_cells/blocks/capsense_amp/sizing.py` and sized by `size_stage1` in `kotori_cells/gmid.py`, which hands the sizes to the stage generator. The lookup and the sizing sit beside `pdk.py` and `sim.py` rather than in `kotori_cells/design/`, so that the blocks import nothing from the design package, which itself imports the blocks. `tests/test_layers.py` fails on any such import below `blocks/` or `primitives/`. The choices are listed below with the sizes that result.

| device  | kind | gm/ID (1/V) | L (um) | current (uA) | fingers | finger (um) | W (um) | VGS (V) | VDSAT (V) |
| ------- | ---- | ----------- | ------ | ------------ | ------- | ----------- | ------ | ------- | --------- |
| input   | nmos | 23          | 0.5    | 25           | 20      | 1.84        | 36.8   | 0.272   | 0.119     |
| cascode | nmos | 23          | 0.5    | 25           | 20      | 1.85        | 37.0   | 0.272   | 0.119     |
| diode   | pmos | 22          | 0.5    | 2            | 4       | 2.03        | 8.12   | 0.378   | 0.118     |
| source  | pmos | 16          | 2      | 23           | 20      | 5.79        | 115.8  | 0.422   | 0.136     |

The input pair is run in weak inversion at a gm/ID of 23, where its drain noise at 1 MHz is close to thermal and its VDSAT is near 4kT/q. The load diode is kept in weak inversion too, because its VSG sets the output level and with it the room left for the tail, the input device and the cascode at ss_cold. The cascode has the input device's length and gm/ID, and with them its VGS of 0.272 V, which is lower than a 0.26 um device needs at the same gm/ID (section 4). Its gate VCN therefore stays far enough below VDD at ss_hot for the source that feeds the cascode gate's replica. The estimate gives the cascode a finger of 1.85 um, and it is drawn with the input's finger of 1.84 um because the two share one diffusion (section 5.4). The current source carries 23 uA with the output level as its whole VDS. Its gm/ID of 16 keeps its VDSAT below the diode's VSG at ff_hot, where the source keeps 83 mV (section 6.5). Input-pair fingers are on the 20 nm grid and at least 0.6 um wide (finding L2), so half of one is still a legal finger.

### 5.3 Estimate beside the simulation

The estimate takes gm1 = (gm/ID) ID of the input device and the output conductance gm + gds of the diode, gds of the source and the cascoded gds of the input device, with the diode's gate capacitance at the output. The gain is v(S1P, S1N) over v(INP, INN) at 1 MHz (finding O2). The noise sums the drain noise of the input device, the diode, the source and the share of the cascode's noise that its source capacitance passes at 1 MHz, all on both sides, and refers it to the open-circuit bridge voltage through gm1 and the attenuation 400 fF / (400 fF + C_in), where C_in is Cgg of the input device plus the pseudo-resistor's capacitance at B. The pseudo-resistors add sqrt(2) i_n / (2 pi f 400 fF) at tt and at ff_hot (finding L5). The device terms use the tt tables.

The design bench `benches/stage1/design.sp` runs the schematic with the conditions of the amplifier's testbenches: 10 uA into IBIAS from its own supply, the bridge replaced by half the open-circuit voltage behind 400 fF on each sensing node, CALP and CALN at the input common-mode level and VTUNE at 0. It prints the operating point, the gain at 1 MHz from `.ac` and the noise at 1 MHz from `.noise` referred to the bridge source. The estimate is compared below with the bench at tt. `tests/test_stage1.py` runs the same comparison in CI and fails beyond 2 dB of gain or 25 percent of noise.

| figure                   | estimate | bench | bench / estimate      |
| ------------------------ | -------- | ----- | --------------------- |
| input gm (uS)            | 574.7    | 571.9 | 0.995                 |
| diode gm (uS)            | 44.0     | 46.6  | 1.058                 |
| output conductance (uS)  | 47.9     | 53.1  | 1.108                 |
| branch current (uA)      | 25.00    | 24.92 | 0.997                 |
| diode current (uA)       | 2.00     | 2.12  | 1.062                 |
| gain at 1 MHz (dB)       | 21.58    | 20.64 | -0.93 dB, within 2 dB |
| noise at 1 MHz (nV/rtHz) | 13.87    | 14.34 | 1.034, within 25 %    |

With the tuning pair at its largest trim (section 6.4) the bench gives 20.48 dB and 14.52 nV/rtHz at tt, -1.09 dB and 1.047 times the estimate, which leaves the tuning pair out.

The estimate's noise terms are given below. The input pair and the load source carry nearly all of the noise at tt. The pseudo-resistors add 0.16 nV/rtHz at tt and 3.57 nV/rtHz at ff_hot, which raises the estimate to 14.3 nV/rtHz there. C_in is 113.6 fF, so the bridge keeps 0.779 of its voltage at the inputs (-2.2 dB).

| source                   | nV/rtHz | share of the tt power |
| ------------------------ | ------- | --------------------- |
| input pair               | 9.74    | 49.2 %                |
| load source              | 9.28    | 44.7 %                |
| load diode               | 3.41    | 6.0 %                 |
| cascode                  | 0.011   | 0.0 %                 |
| pseudo-resistors, tt     | 0.16    | 0.0 %                 |
| pseudo-resistors, ff_hot | 3.57    | not in the tt sum     |

The bench's output conductance is 11 percent above the estimate, which accounts for most of the 0.93 dB. The bench's noise is 3 percent above the estimate. The estimate leaves out the shot noise of the gate current in the pseudo-resistors, the body effect on the input device (its source sits at the tail's drain, above the substrate) and the input device's Miller capacitance.

Made by `.venv/bin/python scripts/study_stage1.py --parts stage --markdown --jobs 3` on the tree of the commit that adds section 13. Every figure in sections 5.2 and 5.3 comes from that run.

### 5.4 Changes for the layout

The sizes of step 3a were adapted so that every device is drawn from the primitives as whole units of two fingers, and so that the replicas keep tracking the input device on the fingers they are drawn with. The changes are listed below with their reasons.

| part                              | step 3a                                       | drawn                                                                                                  | reason                                                                                                             |
| --------------------------------- | --------------------------------------------- | ------------------------------------------------------------------------------------------------------ | ------------------------------------------------------------------------------------------------------------------ |
| cascode                           | gm/ID 24, 20 x 2.28 um                        | gm/ID 23, 20 x 1.84 um (1.85 um by the estimate)                                                       | shares the input pair's diffusion in one `DiffPair` with `cascode_l` (units S m X c D c X m S in the ABBA pattern) |
| load source                       | 18 x 6.43 um (115.7 um)                       | 20 x 5.79 um (115.8 um), a bank of 10 units a side in 4 rows                                           | whole units of two fingers on each side                                                                            |
| level divider                     | rppd resistors of 187.5, 172 and 171.5 um     | `Resistor`, 34 rppd segments of 0.5 by 15.6 um in runs of 12, 11 and 11, one dummy segment at each end | segments of one size, taps kept at 0.647 and 0.324 of VTOP                                                         |
| divider diode `mp_div`            | 5 x 2.03 um                                   | 4 x 2.54 um (two units)                                                                                | whole units at the same density                                                                                    |
| level replicas `mn_tgt`, `mn_vcn` | 0.5 uA on 0.74 um                             | 1 uA on two 0.74 um fingers (1.48 um)                                                                  | fingers under about 0.5 um no longer track the input device                                                        |
| level sinks                       | 0.5 uA                                        | half a tail unit (two 1.2 um fingers), 1 uA                                                            | carry the replicas' 1 uA                                                                                           |
| level sources                     | 0.5 uA                                        | two 2 by 2 um units each, beside the 4-unit diode `mp_pref` (2 uA)                                     | carry the replicas' 1 uA                                                                                           |
| servo pair                        | two 0.92 by 1 um devices a side               | common-centroid `DiffPair`, 4 x 0.46 um a side, L = 2 um                                               | the longer channel raises the servo input's VGS                                                                    |
| replica cell `pr_rep`             | 0.15 by 20 um                                 | 0.18 by 20 um                                                                                          | INR carries 0.6 of an input device's gate area                                                                     |
| follower `mn_ref_follow`          | 0.5 by 4 um                                   | 0.6 by 4 um (two 0.3 um fingers)                                                                       | one unit of two fingers                                                                                            |
| tuning pair                       | 4 um a side                                   | `DiffPair`, 4 x 1.0 um a side                                                                          | the same 4 um                                                                                                      |
| common-mode sense and reference   | 1.0 by 10 um each, reference 2 x 1.0 by 10 um | the same sizes, drawn as banks                                                                         | sizes kept                                                                                                         |
| reference capacitor `mn_ref_cap`  | four 10 by 10 um units                        | two units of 2 x 10 by 10 um                                                                           | the same 400 um2                                                                                                   |

Fingers under about 0.5 um lower the VGS by 11 to 13 mV in single-device ops at ff_hot with 1.08 V. A 0.74 um device drawn as two 0.37 um fingers gave 151.6 mV there, against 164.6 mV as one finger and 166.7 mV for the input device at its own density, so a replica on such fingers no longer tracks the input device. The level replicas therefore carry 1 uA on two 0.74 um fingers, which keeps the input device's current density. In a first run the servo pair's 0.46 um fingers alone lowered the servo input's VGS by 11 mV and its headroom to 41 mV at ff_hot with 1.08 V. The 2 um channel raises its VGS, and the servo input keeps 56 mV or more in section 6.5.

## 6. Stage-1 bias

### 6.1 Circuit

The bias holds three levels of the first stage at every corner with the gate current of the input devices flowing: the sensing nodes (finding T1), the output common-mode level at the replica of the load diode (finding V1), and the tail current at the tail's own drain voltage (finding V2). It is built from IBIAS alone and contains no ideal element. Its parts are listed below.

| part           | devices                                                                                                                                                         | function                                                                                                                                                                                                                                                                           |
| -------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- |
| reference      | `mn_ref_in` (8 input fingers, gate INR) over `mn_ref` (5 tail units), follower `mn_ref_follow`, sink `mn_ref_sink`, capacitor `mn_ref_cap`                      | IBIAS flows through a replica of the input half-circuit at the input's own current density. The follower drives VBN until `mn_ref` carries the 10 uA at the drain voltage NR, which sits where the real tail's drain does. The tail (25 units) therefore copies it at its own VDS. |
| level divider  | `mp_div` (load-diode replica) over the `Resistor` cell `level_divider`, 34 rppd segments in runs of 12, 11 and 11                                               | The replica sits at the output level S1. The taps VTX and VTT divide that level at 0.647 and 0.324, the targets of the cascode sources and of the tail. Only the ratio of the runs matters, so the rppd spread cancels.                                                            |
| level replicas | `mn_tgt` (input replica, gate and drain VTGT, source VTT), `mn_vcn` (cascode replica, gate and drain VCN, source VTX), each fed by 1 uA from `mp_tgt`, `mp_vcn` | VTGT is a tail level plus an input VGS, the target of the sensing nodes. VCN puts the cascode sources at VTX. A matched 1 uA sink (`mn_tgt_sink`, `mn_vcn_sink`) takes each replica's current out of its tap again.                                                                |
| servo          | `mn_servo_*`, `mp_servo_*` (2 uA), replica cell `pr_rep` (0.18 um by 20 um)                                                                                     | drives A until the replica sensing node INR sits at VTGT. INR is the gate of `mn_ref_in` and of `mn_servo_n`, 0.6 of the gate area of one input device, behind a cell of 0.6 of the width, so that each sensing node sits near INR (section 6.2).                                  |
| load loop      | `mn_cm_*`, `mp_cm_*`, replica diode `mp_rep` on a cascoded 2 uA sink                                                                                            | drives VBP until S1P and S1N sit at VREF, so the load diodes carry the replica's 2 uA.                                                                                                                                                                                             |

A replica servo was chosen over a loop through the sensing nodes themselves. The drop across a cell is set by the gate current and the cell's own conduction, and both are copied by a replica at 0.6 scale, so the sensing nodes follow INR without a loop through them. The servo's loop then holds a node of about 0.1 pF instead of the 0.5 pF of a sensing node with its bridge, and the bridge signal and the servo's own noise stay out of each other's way. The target VTGT is a replica level rather than a fixed voltage, because the window for the sensing nodes moves with the input device's VGS and the tail's VDSAT. In an exploratory sweep with ideal levels and an earlier 0.26 um cascode, which is not part of the committed benches, the best fixed pair of levels (0.58 V at the inputs, 0.90 V at the cascode gates) kept 70 mV of headroom over nine corners and crossings and left no room for the spread of a reference.

An op of this stage does not settle reliably by itself. The sensing nodes and INR carry pA through resistances of tens of GOhm, and a plain op at -40 C, and at 27 C at sf, ended with gmin stepping on a point that broke KCL at those nodes by nA. Every run therefore starts from a temperature sweep from 125 C, where the cells conduct a thousand times more, to the corner's temperature (`kotori_cells/sim.py`, `settled_nodes`), and its op starts from those voltages and must reproduce INP, INR, A, VBP and VBN within 1 mV. The mismatch deck reads its figure at the end of the same sweep.

### 6.2 Sensing nodes

The sensing-node level is given below at the seven corners and the six crossings that the corner ranges allow: slow transistors at -40 C and 1.32 V, fast at 125 C and 1.08 V, slow with best-case passives and fast with worst-case passives at both temperatures. The window is the range of the input common-mode level over which the tail and the input devices keep 50 mV of headroom, read from their headroom in the same run. The gate current is that of one input device at its own terminal voltages, from a copy of the device in the bench driven by voltage-controlled sources.

| corner       | INP (V) | VTGT (V) | INP less VTGT (mV) | window (V)     | A (V) | A less INP (V) | gate current (pA) | INR (V) |
| ------------ | ------- | -------- | ------------------ | -------------- | ----- | -------------- | ----------------- | ------- |
| tt           | 0.609   | 0.597    | +12                | 0.502 to 0.689 | 0.748 | 0.139          | 3.56              | 0.598   |
| ss_hot       | 0.566   | 0.553    | +13                | 0.519 to 0.585 | 0.584 | 0.019          | 1.42              | 0.557   |
| ss_cold      | 0.639   | 0.638    | +1                 | 0.570 to 0.691 | 0.902 | 0.263          | 1.96              | 0.629   |
| ff_hot       | 0.570   | 0.548    | +22                | 0.420 to 0.682 | 0.582 | 0.013          | 8.74              | 0.563   |
| ff_cold      | 0.628   | 0.628    | +0                 | 0.471 to 0.781 | 0.803 | 0.175          | 7.14              | 0.631   |
| sf           | 0.644   | 0.636    | +8                 | 0.528 to 0.736 | 0.738 | 0.095          | 2.36              | 0.638   |
| fs           | 0.573   | 0.559    | +14                | 0.476 to 0.645 | 0.754 | 0.180          | 5.43              | 0.560   |
| ss_cold_1v32 | 0.730   | 0.721    | +9                 | 0.575 to 0.849 | 0.993 | 0.263          | 1.97              | 0.717   |
| ff_hot_1v08  | 0.480   | 0.465    | +15                | 0.415 to 0.524 | 0.493 | 0.013          | 9.13              | 0.477   |
| ss_hot_bcs   | 0.560   | 0.547    | +13                | 0.518 to 0.577 | 0.579 | 0.018          | 1.41              | 0.552   |
| ss_cold_bcs  | 0.634   | 0.632    | +1                 | 0.569 to 0.684 | 0.896 | 0.263          | 1.95              | 0.624   |
| ff_hot_wcs   | 0.574   | 0.552    | +22                | 0.421 to 0.688 | 0.587 | 0.013          | 8.74              | 0.568   |
| ff_cold_wcs  | 0.631   | 0.631    | +0                 | 0.472 to 0.785 | 0.806 | 0.175          | 7.15              | 0.635   |

The sensing nodes sit 0 to 22 mV above VTGT and inside their window everywhere. The drop from A moves from 13 mV at 125 C to 0.26 V at -40 C, which the servo takes up. The largest error is at ff_hot, where A sits only 13 mV above the nodes and so far below the level at which the servo's amplifier is balanced that its loop gain of 26.5 dB (section 6.6) leaves INR 15 mV above VTGT. The sensing nodes themselves sit between 4 mV below and 13 mV above INR. The gate current moves by a factor of 6.5 over the corners, from 1.41 pA at ss_hot with best-case passives to 9.13 pA at ff_hot with 1.08 V.

The gate current of the op is compared below with a second simulation of another kind at tt: a transient of the same device with its drain and source held at the op's voltages and its gate left on 100 pF from the op's gate voltage, the current read from the slope of the gate over the second half of 10 ms. `tests/test_stage1.py` holds the two within 10 percent.

| op (pA) | transient (pA) | transient / op | gate moved (mV) |
| ------- | -------------- | -------------- | --------------- |
| 3.561   | 3.521          | 0.989          | 0.35            |

### 6.3 Tuning pair at the largest trim

The largest trim setting is the VTUNE at which the calibration drive cancels the 1 fF sensor offset. CALP and CALN swing 50 mV each in antiphase (100 mV differential) and the 1 fF imbalance gives 5 mV of open-circuit bridge voltage, so the gain from CALP less CALN must be 0.05 of the gain from the bridge voltage. The script finds that VTUNE at each corner by bisection on the two `.ac` gains at 1 MHz. It lies between 0.100 V (ff_hot) and 0.314 V (ss_cold), where the tuning tail carries 1.43 to 1.50 uA.

### 6.4 Gain and current at each corner

The design bench is given below at every corner and crossing with the tuning pair off and at its largest trim. The stage current is the tail, the tail of the load loop and the tuning tail. The bias current is the rest of the VDD current together with the 10 uA of the reference, against the budgets of 60 and 30 uA.

| corner       | gain off (dB) | gain on (dB) | noise off (nV/rtHz) | diode (uA) | tail (uA) | stage off (uA) | stage on (uA) | bias (uA) |
| ------------ | ------------- | ------------ | ------------------- | ---------- | --------- | -------------- | ------------- | --------- |
| tt           | 20.64         | 20.48        | 14.34               | 2.12       | 49.8      | 52.0           | 53.5          | 23.0      |
| ss_hot       | 20.09         | 19.88        | 19.00               | 2.13       | 49.6      | 51.7           | 53.1          | 22.3      |
| ss_cold      | 20.75         | 20.59        | 11.76               | 2.13       | 49.6      | 51.5           | 53.0          | 22.3      |
| ff_hot       | 20.05         | 19.91        | 18.98               | 2.15       | 50.1      | 52.6           | 53.9          | 24.1      |
| ff_cold      | 20.92         | 20.80        | 11.51               | 2.12       | 49.6      | 51.9           | 53.4          | 24.0      |
| sf           | 20.61         | 20.45        | 14.35               | 2.13       | 49.7      | 51.8           | 53.3          | 23.1      |
| fs           | 20.71         | 20.55        | 14.32               | 2.12       | 49.9      | 52.1           | 53.6          | 23.0      |
| ss_cold_1v32 | 20.85         | 20.72        | 11.59               | 2.13       | 49.9      | 52.0           | 53.4          | 23.0      |
| ff_hot_1v08  | 19.93         | 19.77        | 19.22               | 2.15       | 49.8      | 52.1           | 53.5          | 23.2      |
| ss_hot_bcs   | 20.09         | 19.89        | 19.01               | 2.13       | 49.6      | 51.7           | 53.1          | 22.8      |
| ss_cold_bcs  | 20.75         | 20.59        | 11.76               | 2.13       | 49.6      | 51.5           | 52.9          | 22.7      |
| ff_hot_wcs   | 20.05         | 19.91        | 18.97               | 2.15       | 50.1      | 52.6           | 53.9          | 23.3      |
| ff_cold_wcs  | 20.92         | 20.80        | 11.50               | 2.12       | 49.7      | 51.9           | 53.4          | 23.3      |

The stage-1 gain stays within 19.8 to 20.9 dB, inside the 16 to 24 dB of the `stage1_gain` row, with the tuning pair off and on, and its real part is positive everywhere, so S1P rises with INP. The load loop holds the diode at 2.12 to 2.15 uA, and the reference holds the tail at 49.6 to 50.1 uA. The stage draws at most 53.9 uA with the tuning pair on (ff_hot), against 63.1 uA with the tuning pair off before this bias, and the bias at most 24.1 uA (ff_hot). The noise is highest at 125 C, 19.2 nV/rtHz.

### 6.5 Headroom

The headroom |VDS| less VDSAT of every stacked device of the stage and its bias is given below in mV at ss_cold, ss_hot and ff_hot with the tuning pair off and on (finding B3), with VDSAT from the PSP model. The last column is the least over all thirteen corners and crossings, off and on. The tuning pair is judged only when it carries current.

| device        | ss_cold | ss_cold on | ss_hot | ss_hot on | ff_hot | ff_hot on | least, every run |
| ------------- | ------- | ---------- | ------ | --------- | ------ | --------- | ---------------- |
| mn_tail       | 120     | 120        | 97     | 97        | 199    | 199       | 92               |
| mn_in_p       | 102     | 102        | 69     | 69        | 162    | 162       | 67               |
| mn_cas_p      | 105     | 105        | 93     | 93        | 237    | 237       | 93               |
| mp_source_p   | 350     | 350        | 181    | 180       | 84     | 83        | 83               |
| mn_tune_tail  |         | 167        |        | 175       |        | 285       | 163              |
| mn_tune_p     |         | 272        |        | 260       |        | 487       | 260              |
| mn_cm_tail    | 72      | 72         | 135    | 135       | 510    | 510       | 72               |
| mn_cm_p       | 330     | 330        | 230    | 230       | 183    | 183       | 160              |
| mn_cm_ref     | 259     | 258        | 121    | 118       | 80     | 77        | 53               |
| mp_cm_out     | 408     | 410        | 268    | 271       | 169    | 172       | 169              |
| mn_ref        | 129     | 129        | 108    | 108       | 189    | 189       | 103              |
| mn_ref_in     | 634     | 634        | 416    | 416       | 84     | 84        | 80               |
| mn_ref_follow | 500     | 500        | 493    | 493       | 846    | 846       | 493              |
| mn_pref       | 155     | 155        | 121    | 121       | 210    | 210       | 116              |
| mn_pref_cas   | 227     | 227        | 219    | 219       | 478    | 478       | 219              |
| mn_rep        | 156     | 156        | 124    | 124       | 212    | 212       | 119              |
| mn_rep_cas    | 268     | 268        | 290    | 290       | 544    | 544       | 268              |
| mn_tgt_sink   | 120     | 120        | 84     | 84        | 174    | 174       | 78               |
| mn_vcn_sink   | 319     | 319        | 317    | 317       | 505    | 505       | 309              |
| mp_tgt        | 326     | 326        | 351    | 351       | 599    | 599       | 326              |
| mp_vcn        | 107     | 107        | 92     | 92        | 231    | 231       | 92               |
| mn_servo_tail | 128     | 128        | 79     | 79        | 178    | 178       | 74               |
| mn_servo_p    | 266     | 266        | 288    | 288       | 534    | 534       | 266              |
| mn_servo_n    | 568     | 568        | 169    | 169       | 69     | 69        | 56               |
| mp_servo_o    | 76      | 76         | 336    | 336       | 579    | 579       | 76               |

Every device keeps 50 mV or more at every corner and crossing. The least figures are at ff_hot with 1.08 V, where the load loop's reference device keeps 53 mV with the tuning pair on and the servo's input device keeps 56 mV, because its drain A sits only 16 mV above its gate INR there. In the core the input device keeps 69 mV at ss_hot and 67 mV with best-case passives, the least of the core. The divider gives the cascode the larger share of the room there (93 mV at ss_hot), and the tail keeps 97 mV.

### 6.6 Loop stability

The three loops were opened at a gate with Middlebrook's double injection, a voltage source in series with the gate and a current source on the driving net, in two `.ac` runs from 1 uHz to 1 GHz with the model's own node capacitances (`kotori_cells/design/bias_loops.py`, `benches/stage1/loop.sp`). Each loop is opened where all of its paths pass: the servo at the gates of `mn_servo_n` and `mn_ref_in` together, the load loop at the gates of both load sources, and the reference loop at the gate of the follower. The schematic models have no NWell to substrate, so the servo is also run with 74.1 fF on A, the zero-bias capacitance of the three cells' wells. Their area and perimeter come from the drawn cells (the sensing-node cell from its GDS, the 0.18 um by 20 um replica cell drawn alone), and the capacitance per area and per perimeter from the kit's NWell diode models (99.77 aF/um2 from `dsub_2kv_mod` in `sg13g2_esd.lib`, 471.3 aF/um from `ddnwpsub` in `diodes.lib`), because the Magic extraction file gives none. The least figures over the thirteen corners and crossings are given below.

| loop                  | least DC loop gain (dB) | least unity gain (MHz) | least phase margin (deg) | at           |
| --------------------- | ----------------------- | ---------------------- | ------------------------ | ------------ |
| servo                 | 26.21 (ss_hot)          | 10.2 (ff_hot_1v08)     | 97.7                     | ss_cold_1v32 |
| servo, 74.1 fF at A   | 26.21 (ss_hot)          | 3.38 (ff_hot_1v08)     | 104.1                    | ss_cold_1v32 |
| load common-mode loop | 45.82 (ff_hot_1v08)     | 2.53 (ss_hot)          | 73.8                     | fs           |
| reference             | 36.42 (ff_hot_1v08)     | 1.12 (ff_hot_1v08)     | 71.8                     | ff_cold_wcs  |

In the servo the replica cell's own gate capacitance, from INR to A, follows the pole at INR with a zero, so the loop gain flattens above that pole and the crossing is set by the servo amplifier's output pole at A, with a phase margin above 90 degrees. The reference loop has two poles near 1 MHz, at VBN and IBIAS. Without `mn_ref_cap` the same bench gave it 18.2 to 21.7 degrees on the tree before the capacitor was added. The MOS capacitor `mn_ref_cap` (two units of two 10 um by 10 um fingers, 400 um2, about 3 pF) on IBIAS makes that node dominant. An ideal 2 pF there gave 54 to 58 degrees in an exploratory run, which is not part of the committed benches.

`tests/test_bias_loops.py` holds the servo's DC loop gain at tt (27.88 dB in this run) within a factor of 1.4 of the gm/gds of its amplifier from the op.

### 6.7 Power-up

The stage was started from VDD = 0, with VDD and the IBIAS supply ramping to the corner's supply in 1 us, and every net was timed to within 1 mV of the settled op. The times are given below in ms.

| corner  | run (ms) | max step (us) | INP, INN | A     | VBP   | VCN    | VBN    | S1P, S1N |
| ------- | -------- | ------------- | -------- | ----- | ----- | ------ | ------ | -------- |
| ss_cold | 100      | 10            | 16       | 0.571 | 1.47  | 0.0059 | 0.0056 | 0.0072   |
| ff_hot  | 10       | 1             | 2.24     | 0.071 | 0.445 | 0.0013 | 0.0011 | 0.0023   |

The sensing nodes are the slowest, 16 ms at ss_cold, because they charge through their cells from A. The bias levels settle within 1.5 ms (VBP at ss_cold). At the end of each run every net lies within 0.01 mV of the settled op.

### 6.8 Offset

The stage-1 offset is v(S1P) less v(S1N) at tt, over fixed-seed samples of the kit's mismatch section (`benches/stage1/mismatch.sp`, `kotori_cells/design/mismatch.py`). Each sample is one ngspice run with `.options seed=N` for seeds 1 to N (finding V5), and `tests/test_mismatch.py` runs one seed twice and expects the same figure. The hand calculation sums the kit's Pelgrom terms of each device in power, with the kit's threshold, mobility, width and length sigmas. A threshold shift of a sensing-node cell, or of an input device, reaches the effective gate drive only by 0.60, because the input gate's own conductance (76.7 pS in the differential mode) loads the cell's 115.4 pS. The terms for the chosen 0.3 um by 20 um cell are given below.

| term                    | sigma at S1P less S1N (mV) | share of the power |
| ----------------------- | -------------------------- | ------------------ |
| input pair              | 8.80                       | 46.4 %             |
| sensing-node cells      | 8.21                       | 40.3 %             |
| sensing-node cell width | 4.16                       | 10.4 %             |
| load sources            | 1.55                       | 1.4 %              |
| load diodes             | 1.38                       | 1.1 %              |
| cascodes                | 0.80                       | 0.4 %              |
| tuning pair, off        | 0.002                      | 0.0 %              |
| total                   | 12.93                      |                    |

The hand figure is 38.8 mV at 3 sigma for the 0.3 um by 20 um cell and 70.3 mV for the former 0.15 um by 10 um cell, against the design target of 70 mV (finding T4). The larger cell was kept because the smaller one misses the target, with no room for the redraw of a 40-sample figure that finding T4 describes. The samples are given below.

| samples | seeds    | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | hand sigma (mV) |
| ------- | -------- | --------- | ---------- | ------------------- | ------------------- | --------------- |
| 40      | 1 to 40  | 0.72      | 9.69       | -28.3               | 29.8                | 12.93           |
| 300     | 1 to 300 | -1.05     | 11.58      | -35.8               | 33.7                | 12.93           |

The 300-sample sigma is 0.896 of the hand figure and the 40-sample sigma 0.749. Both lie below the hand figure by more than their sampling error of about 4 and 11 percent, so the hand figure is on the safe side. The largest end is 35.8 mV over 300 samples and 29.8 mV over 40, within the 100 mV of the `stage1_offset` row and the 70 mV target.

### 6.9 Noise of the bias

The `.noise` run of the design bench gives each device's share of the output noise at 1 MHz. The bias, its three loops and the level network together carry at most 1.2e-5 of the output noise power at any corner or crossing, because they act on both sides alike. The sensing-node cells carry 0.3 to 4.1 percent, highest at ff_hot.

### 6.10 Runs and limits

Sections 6.2 to 6.5 and 6.9 were made by `.venv/bin/python scripts/study_stage1.py --parts stage --markdown --jobs 3`, and sections 6.6 to 6.8 by `--parts offset,loops --markdown --jobs 3`, on the tree of the commit that adds section 13. The stack of section 2.6 comes from `--parts stack`. The runs used the schematic netlist generated from the drawn cells, not an extracted one. Wiring capacitance, the NWell capacitance at A outside the one servo row, and the well leakage are not in them, and the offset was sampled at tt only. The extracted stage, its headroom and the bounds of the op bench are in section 13.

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
| ring riser | Via1, Metal2, Via2 and a 0.3 by 0.6 um Metal3 pad on the middle of the ring's left side, labelled with the ring net, so that the top cell reaches the ring on Metal3 like every other port |

Every bus channel and gate channel begins and ends with a source bus. Each net of one side then has the matching net of the other side on one hand and a source bus on the other, and no bus lies next to a bus of the row below. In the first drawing of `input_pair` the drain bus of A in the upper row lay next to the gate bus of B in the lower row, and the extracted coupling from DA to GB was 2.92 fF against 0.33 fF from DB to GA. With the source buses every pair of terms agrees within 3 percent, or within 0.1 fF where the terms are under 2 fF (section 8.3).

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
| cascode | `cascode_l` 0.13 to 10, 10 nm grid, or none | | |
| rows | 1 to 8 | 1 to 8, dividing the unit count | 1 |
| dummies | 1 to 4 at each end | 1 to 4 at each end | 1 to 4 at each end |
| other | | `ratios` of 1 to 64 for 0 to 8 outputs, `reference_units` 1 to 16, output `names`, `diode` | |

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
| sample_cascode_pair_least | DiffPair nmos, finger 0.6, L 0.13, cascode L 0.13, 4 fingers |
| sample_cascode_pair_largest | DiffPair pmos, finger 10, L 10, cascode L 10, 4 fingers, 2 rows, 4 dummies |
| sample_bank_n_single | Mirror nmos bank (`diode=False`), finger 0.3, L 0.13, no outputs |
| sample_bank_p_largest | Mirror pmos bank, finger 10, L 10, 2 reference units, 2 rows, 4 dummies, no outputs |
| sample_resistor_least | Resistor, w 0.5, segment 0.5, one run of one segment, 1 dummy |
| sample_resistor_largest | Resistor, w 10, segment 100, two runs of one segment, 1 dummy |
| sample_resistor_most | Resistor, w 0.5, segment 0.5, eight runs of 64 segments, 1 dummy |
| sample_resistor_dummies | Resistor, w 0.5, segment 2, runs of 1, 2 and 1 segments, 4 dummies |

## 8. Differential pair

### 8.1 Floorplan

A `DiffPair` holds two devices, A and B, on one source S. A unit is two fingers about one drain column (S g D g S), and the units of a row follow the pattern ABBA. Odd rows exchange A and B. The centroids of A and B then coincide in both axes whenever each row holds an even number of units a side, or the row count is even, and other counts are refused. The buses and gate buses of odd rows are exchanged too, so each side sees the same wiring over the whole cell. The drains DA and DB, the gates GA and GB and S are ports, with the ring net (VSS or VDD).

An input-pair finger is at least 0.6 um wide and on the 20 nm grid, so that half a finger is still a legal finger (finding L2) and the input_w_halved fault draws a real device. A pair that is not an input pair is made with `input_pair=False` and takes any finger from 0.3 um on the 10 nm grid.

With `cascode_l` given, each unit is a main device under its cascode on one strip of diffusion (S m X c D c X m S, as in section 10), and the units follow the same ABBA pattern. The cascodes share the gate GC, which is a port, and the nodes XA and XB between main and cascode get buses of their own in the bus channel (S, XA, DA, DB, XB, S). The cascode has the main device's finger, because both lie on one strip.

The finger pattern of `input_pair` is shown below, with A and B in two colours and the dummies in grey.

![input_pair finger pattern](img/input_pair.svg)

### 8.2 Cells at the stage-1 sizes

The cells below take their sizes from `kotori_cells/blocks/capsense_amp/sizing.py` (`input_pair()` and `load_diodes()`), so a change of the stage-1 sizing reaches the layout without new drawing.

| cell | stage-1 devices | kind | finger (um) | L (um) | fingers a side | rows | dummies | ring |
| ---- | --------------- | ---- | ----------- | ------ | -------------- | ---- | ------- | ---- |
| input_pair | mn_in_p, mn_in_n under mn_cas_p, mn_cas_n | nmos | 1.84 | 0.5, cascode 0.5 | 20 | 2 | 1 | P+ on VSS |
| load_diodes | mp_diode_p, mp_diode_n | pmos | 2.03 | 0.5 | 4 | 1 | 1 | N-well on VDD |

`load_diodes` is the PMOS pair in which `GuardRingN` is first judged by lvs. Its finger of 2.03 um is off the 20 nm grid, so it is made with `input_pair=False`. The stage-1 load sources are a bank of the `Mirror` primitive (section 9), 10 units a side.

### 8.3 Extracted wiring

The wiring capacitances of the extracted cells are given below in fF, from `build/signoff/capsense_amp/netlists/*.spice` of the run in section 11. Each row pairs a term of side A with the matching term of side B.

| cell | term of A | fF | term of B | fF |
| ---- | --------- | -- | --------- | -- |
| input_pair | DA to GA | 0.74 | DB to GB | 0.64 |
| input_pair | DA to GB | 0.06 | DB to GA | 0.07 |
| input_pair | DA to S | 1.41 | DB to S | 1.51 |
| input_pair | DA to VSS | 2.03 | DB to VSS | 2.06 |
| input_pair | DA to GC | 1.34 | DB to GC | 1.34 |
| input_pair | DA to XA | 21.73 | DB to XB | 21.71 |
| input_pair | XA to S | 24.07 | XB to S | 24.69 |
| input_pair | GA to S | 20.35 | GB to S | 19.94 |
| input_pair | GA to GC | 19.06 | GB to GC | 19.08 |
| input_pair | GA to VSS | 6.81 | GB to VSS | 6.72 |
| load_diodes | DA to S | 3.57 | DB to S | 3.57 |
| load_diodes | GA to S | 2.98 | GB to S | 2.97 |
| load_diodes | GA to VDD | 1.36 | GB to VDD | 1.22 |

Every pair of terms agrees within 3 percent, or within 0.1 fF where the terms are under 2 fF. The drains of the cascoded pair couple to each other by 16.6 fF, because their buses lie side by side in the channel, which loads the stage's differential output but both sides alike. The remaining difference of 0.14 fF from the gates of `load_diodes` to VDD comes from the one-row cell, in which the gate buses lie at different heights under the ring.

### 8.4 Centroids

The centroid of each branch, in um from the centre of all active fingers, is given below from `.venv/bin/python scripts/draw_floorplans.py --centroids`. `tests/test_arrays.py` checks the same on the drawn GDS, through an extraction by KLayout that is independent of the generator's own plan.

| cell | branch | fingers | centroid x (um) | centroid y (um) |
| ---- | ------ | ------- | --------------- | --------------- |
| input_pair | A | 20 | 0.000 | 0.000 |
| input_pair | cascode A | 20 | 0.000 | 0.000 |
| input_pair | B | 20 | 0.000 | 0.000 |
| input_pair | cascode B | 20 | 0.000 | 0.000 |
| load_diodes | A | 4 | 0.000 | 0.000 |
| load_diodes | B | 4 | 0.000 | 0.000 |

## 9. Current mirror

### 9.1 Floorplan

A `Mirror` holds a diode-connected reference REF and up to eight outputs on one source S, each a whole number of units. A unit is `unit_fingers` fingers on one drain net between two source columns. The units are placed on a grid of rows by `spread()`, in pairs that are point-symmetric about the centre of the grid. A branch with an odd count takes the centre slot where there is one, the reference first, and two branches with odd counts share a pair otherwise. The remaining pairs go out from the centre, each to the branch with the largest share still to place, so every branch reaches from the middle to the edge. A branch with an even count therefore has its centroid at the centre. Every branch is netlisted as the unit device with `m` equal to its unit count (finding O5).

With `diode=False` the reference is not diode-connected, and the common gate is a port G of its own. The same array then holds a bank of devices on one gate, such as the two load sources on VBP, and with no outputs a single device, such as the follower or the tuning tail. A diode connection that the circuit needs is then made by the wiring of the top cell.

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

`signoff run signoff/capsense_amp.toml` judged the cells of sections 8 to 10 and 12 in drc, lvs and pex, with the ports listed below, on the tree of the commit that adds section 13. All passed. The areas and the total wiring capacitance are the run's figures.

| cell | ports | area (um2) | wiring (fF) |
| ---- | ----- | ---------- | ----------- |
| input_pair | DA DB GA GB S GC VSS | 868.05 | 254.31 |
| load_diodes | DA DB GA GB S VDD | 143.62 | 27.90 |
| tail_mirror | REF NR TAIL SERVO_TAIL CTAIL S VSS | 1469.30 | 222.26 |
| bias_sinks | DA DB G GC S VSS | 260.94 | 48.21 |
| level_divider | T0 T1 T2 T3 VSS | 499.77 | 86.93 |

In the same tree `signoff run signoff/primitives.toml --only drc` passed for all 34 samples of section 7.2.

## 12. Resistor

The `Resistor` primitive (`kotori_cells/primitives/resistor.py`) draws rppd segments of one width and one length side by side, joined at alternating ends on Metal1 into a serpentine, with dummy segments at each end. Runs of whole segments lie between taps, so a ratio of taps is a ratio of whole numbers of matched segments. Each segment is the kit's rppd PCell. The segments lie at a pitch of w + 0.18 um, which the GatPoly space rule Gat.b sets; at that gap the pSD, EXTBlock and SalBlock of neighbouring segments merge, so their own space rules do not apply, and a gap of 0.17 um failed Gat.b in a scratch drc run. The cell lies inside a P+ ring tied to VSS, which also holds the dummies, and every port is brought up to its own Metal3 stripe.

The schematic has one rppd for each run, its length the sum of its segments, and one rppd with every terminal on VSS for each dummy, as Magic extracts them. Magic extracts every segment as a device of its own, and sign-off merges series resistors and drops shorted dummies on both sides before netgen compares them.

The parameters and their ranges are given below.

| parameter | range |
| --------- | ----- |
| w | 0.5 to 10 um, 10 nm grid |
| length of a segment | 0.5 to 100 um, 10 nm grid |
| runs | 1 to 8 runs of 1 to 64 segments |
| dummies | 1 to 4 at each end |

The level divider of the stage-1 bias, `level_divider`, is `Resistor(w=0.5, length=15.6, runs=(12, 11, 11))`, 34 segments with one dummy at each end. Its runs were measured in ngspice on the extracted netlist at tt and 27 C with 10 uA through each, and are given below beside the hand figure from the kit's sheet resistance of 260 Ohm per square over w + 0.006 um and an end resistance of 35 Ohm um / w at each end of a segment, 8155.8 Ohm a segment.

| run | segments | extracted (kOhm) | hand (kOhm) | difference |
| --- | -------- | ---------------- | ----------- | ---------- |
| top | 12 | 96.74 | 97.87 | -1.15 % |
| middle | 11 | 88.68 | 89.71 | -1.15 % |
| bottom | 11 | 88.68 | 89.71 | -1.15 % |

The 1.15 percent is the model's width of w + 0.012 um, which passes the 0.006 um of the PCell and adds an offset of its own. The schematic's one device for each run counts two segment ends where the layout has two for every segment, so it reads 1.6 percent lower than the layout, which moves the tap ratio by 0.01 percent. The extracted runs were measured by a scratch script on the netlist of a scratch sign-off run of the cell, which is not part of the committed benches. `tests/test_resistor.py::test_divider_runs_against_hand_calculation` holds the schematic's runs to the hand figure with two ends a run within 2 percent in CI.

## 13. Top cell

### 13.1 Cells

The top cell `capsense_amp` holds the first stage and its bias as 26 instances of 25 cells, each drawn by one primitive at the sizes of `kotori_cells/blocks/capsense_amp/sizing.py`. `stage1.parts()` lists every instance with its cell, its primitive and the stage net on each of its ports, and both views are made from that list. The top cell's schematic instances each cell's module, and its layout places each cell's drawing, so LVS compares two renderings of one list. The flat module `capsense_stage1` of the design benches (section 5) is written from the same list, device by device. The cells are listed below with their size and their row.

| instance | cell | primitive | devices | size (um) | row |
| -------- | ---- | --------- | ------- | --------- | --- |
| reference_input | reference_input | Mirror, bank | mn_ref_in | 13.9 x 5.9 | lower |
| tail_mirror | tail_mirror | Mirror | mn_ref_sink, mn_ref, mn_tail, mn_servo_tail, mn_cm_tail | 63.9 x 23.0 | lower |
| follower | follower | Mirror, bank | mn_ref_follow | 22.7 x 4.4 | lower |
| reference_cap | reference_cap | Mirror, bank | mn_ref_cap | 46.7 x 26.6 | upper |
| bias_sinks | bias_sinks | CascodeStack | mn_pref, mn_pref_cas, mn_rep, mn_rep_cas | 28.2 x 9.2 | lower |
| level_sources | level_sources | Mirror, bank | mp_tgt, mp_vcn, mp_pref | 49.5 x 6.6 | upper |
| replica_diode | replica_diode | Mirror | mp_rep | 10.3 x 6.5 | upper |
| divider_diode | divider_diode | Mirror | mp_div | 10.3 x 7.0 | upper |
| level_divider | level_divider | Resistor | three runs of rppd | 26.6 x 18.8 | upper |
| target_replica | target_replica | Mirror | mn_tgt | 8.1 x 4.8 | lower |
| cascode_replica | cascode_replica | Mirror | mn_vcn | 8.1 x 4.8 | lower |
| level_sinks | level_sinks | Mirror, bank | mn_tgt_sink, mn_vcn_sink | 20.0 x 5.8 | lower |
| servo_pair | servo_pair | DiffPair | mn_servo_p, mn_servo_n | 30.0 x 7.3 | lower |
| servo_load | servo_load | Mirror | mp_servo_d, mp_servo_o | 13.8 x 7.1 | upper |
| pr_p, pr_n | pseudo_res | PseudoResistor | sensing-node cells | 23.0 x 3.3 | lower |
| pr_rep | pseudo_res_replica | PseudoResistor | replica cell | 23.1 x 3.2 | lower |
| input_pair | input_pair | DiffPair with cascodes | mn_in_p, mn_in_n, mn_cas_p, mn_cas_n | 45.4 x 19.1 | lower |
| load_diodes | load_diodes | DiffPair | mp_diode_p, mp_diode_n | 15.5 x 9.3 | upper |
| load_sources | load_sources | Mirror, bank | mp_source_p, mp_source_n | 34.7 x 37.5 | upper |
| cm_sense_p, cm_sense_n | cm_sense_p, cm_sense_n | Mirror, bank | mn_cm_p, mn_cm_n | 46.7 x 4.6 | upper |
| cm_reference | cm_reference | Mirror, bank | mn_cm_ref | 46.7 x 7.6 | upper |
| cm_load | cm_load | Mirror | mp_cm_diode, mp_cm_out | 19.4 x 9.1 | upper |
| tune_tail | tune_tail | Mirror, bank | mn_tune_tail | 19.4 x 6.5 | lower |
| tune_pair | tune_pair | DiffPair | mn_tune_p, mn_tune_n | 15.0 x 7.8 | lower |

Every cell has its own guard ring, a P+ ring on VSS around the NMOS cells, the sensing-node and replica cells and the divider, and an N-well ring on VDD around the PMOS cells, the load among them. The sensing-node cells sit beside the input pair, so that INP and INN stay short. The three devices of the load's common-mode loop that sense and compare the levels are banks of their own, because a pair of 10 um channels with dummies would be wider than the latch-up distance allows.

### 13.2 Floorplan and routing

The cells stand in two rows that face one routing channel, and `kotori_cells/blocks/capsense_amp/amplifier.py` places and wires them. Every port of a cell is a Metal3 pad labelled with its name: the trunks of an array, a riser of Via1, Metal2 and Via2 on the left side of each ring for the ring's net, risers on A and B of the pseudo-resistor cells, and the stripes of the resistor. A Metal3 stub runs straight from each pad to the channel, where every net of the top cell has one Metal4 track, and a Via3 joins the stub to its track. Stubs run only up and down and tracks only across, so two nets can touch only where a stub of the lower row and a stub of the upper row share a column over the same height. Each cell of the upper row is moved right in steps of 50 nm until none of its stubs comes within 0.25 um of such a stub of another net. The rings of neighbouring cells lie 2 um apart, which clears NWell of any potential.

The channel holds 28 tracks, VSS and VDD 2 um wide at its lower and upper edge and the rest 0.3 um wide at a pitch of 0.55 um. Every track carries its net's label on Metal4, so that the ports and the internal nets that the benches probe (S1P, S1N, A, INR, VTGT, VBN, VBP, TAIL, CTAIL, TTAIL and the rest) can be probed on the extracted netlist and under a layout fault. A net that lies inside one cell, such as the cascode sources of the input pair, gets no track. OUTP and OUTN are labelled tracks that nothing drives until stage 2 is added. The top cell is 391.0 um by 82.2 um, 32 128 um2.

### 13.3 Sign-off of the stage

`signoff run signoff/capsense_amp.toml` on the tree of the commit that adds this section passed drc, lvs and pex for `capsense_amp` and the five cells of section 11, and judged the specification on the netlist extracted with R and C at every corner. It ended SIGNOFF OPEN, with the rows of the whole amplifier pending, in 4 min 38 s on this machine. The op bench runs at 1.2 V for the `supply_current` row and at each corner's own supply for the other rows, and the ac bench at each corner's own supply. Both are the command `scripts/bench_capsense.py`, which starts each run from a temperature sweep of the extracted circuit from 125 C in steps of about 5 C (section 6.1) and refuses a run whose op misses the swept levels of INP, INN, INR, A, VBP, VBN, S1P and S1N by more than 1 mV. A 5 C step reached the levels of a 1 C step within 0.13 mV at ss_cold on the extracted netlist, in a fifth of the time.

The rows of the specification that the stage measures are given below, with the project's own rows. The project's bounds on the stage currents and the sensing nodes (findings B2, W4 and T1 of the design review of the first release plan) are rows of the configuration rather than goals, because the goals of `signoff` see only the figures of rows.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
| --- | ----- | -- | ------ | ------- | ------ | ------- | -- | -- |
| stage1_gain (dB) | 16 to 24 | 20.52 | 19.99 | 20.61 | 19.95 | 20.78 | 20.48 | 20.59 |
| supply_current at 1.2 V (uA) | 250 or less | 75.03 | 74.61 | 74.41 | 75.95 | 75.21 | 74.91 | 75.07 |
| stage1_current (uA) | 60 or less | 53.50 | 52.80 | 53.34 | 53.73 | 53.83 | 53.30 | 53.62 |
| bias_current (uA) | 30 or less | 21.53 | 21.22 | 20.48 | 22.86 | 22.07 | 21.61 | 21.45 |
| sense_stage1 (V/V) | 0 or more | 10.60 | 9.97 | 10.71 | 9.92 | 10.93 | 10.56 | 10.68 |
| sense_cm_error (mV) | -30 to 30 | 12.5 | 13.7 | 1.1 | 21.7 | 0.2 | 8.2 | 14.4 |
| sense_drop (mV) | 5 to 330 | 138.1 | 18.0 | 262.4 | 12.6 | 174.2 | 94.0 | 179.0 |

The stage draws 74.4 to 76.0 uA from VDD and the reference at 1.2 V. Its own current is read from copies of the tail, load-loop tail and tuning tail devices in the bench, held at the extracted circuit's gate and drain voltages, and the bias current is the rest. The copies read about 1.5 uA above the real tail devices, whose extracted sources sit 1.2 mV above VSS, so the bias current reads that much low. The stage-1 offset row gives -37.6 to 40.3 mV at 3 sigma over the 40 samples at tt (section 13.5).

### 13.4 Headroom on the extracted layout

The headroom |VDS| less VDSAT of every stacked device of the stage and its bias is given below in mV at ss_cold, ss_hot and ff_hot with the tuning pair off, on the extracted netlist with the gate current of the input devices flowing (finding B3), beside the schematic of the same sizing and the schematic of step 3a (section 6.5 before the changes of section 5.4). The extracted figure of a device is the least over its fingers, each found in the extracted netlist by its gate and its drain and source nets, and each device must be found with exactly its number of fingers.

| device | ss_cold | ss_hot | ff_hot | ss_cold, schematic | ss_hot, schematic | ff_hot, schematic | ss_cold, step 3a | ss_hot, step 3a | ff_hot, step 3a |
| ------ | ------- | ------ | ------ | ------------------ | ----------------- | ----------------- | ---------------- | --------------- | --------------- |
| mn_tail | 115 | 92 | 194 | 120 | 97 | 199 | 127 | 102 | 215 |
| mn_in_p | 101 | 68 | 162 | 102 | 69 | 162 | 110 | 80 | 168 |
| mn_cas_p | 101 | 90 | 233 | 105 | 93 | 237 | 91 | 78 | 217 |
| mp_source_p | 350 | 181 | 83 | 350 | 181 | 84 | 351 | 181 | 84 |
| mn_cm_tail | 69 | 133 | 507 | 72 | 135 | 510 | 78 | 138 | 502 |
| mn_cm_p | 331 | 231 | 184 | 330 | 230 | 183 | 325 | 227 | 191 |
| mn_cm_ref | 259 | 120 | 80 | 259 | 121 | 80 | 255 | 119 | 89 |
| mp_cm_out | 409 | 269 | 170 | 408 | 268 | 169 | 408 | 268 | 170 |
| mn_ref | 128 | 107 | 188 | 129 | 108 | 189 | 138 | 121 | 210 |
| mn_ref_in | 634 | 416 | 84 | 634 | 416 | 84 | 626 | 421 | 99 |
| mn_ref_follow | 498 | 491 | 844 | 500 | 493 | 846 | 504 | 486 | 838 |
| mn_pref | 155 | 120 | 209 | 155 | 121 | 210 | 177 | 142 | 233 |
| mn_pref_cas | 224 | 217 | 476 | 227 | 219 | 478 | 197 | 187 | 440 |
| mn_rep | 156 | 123 | 211 | 156 | 124 | 212 | 179 | 146 | 235 |
| mn_rep_cas | 265 | 288 | 542 | 268 | 290 | 544 | 245 | 267 | 521 |
| mn_tgt_sink | 120 | 83 | 173 | 120 | 84 | 174 | 132 | 95 | 186 |
| mn_vcn_sink | 318 | 316 | 504 | 319 | 317 | 505 | 335 | 332 | 522 |
| mp_tgt | 323 | 349 | 597 | 326 | 351 | 599 | 311 | 335 | 578 |
| mp_vcn | 105 | 90 | 230 | 107 | 92 | 231 | 97 | 84 | 216 |
| mn_servo_tail | 128 | 78 | 177 | 128 | 79 | 178 | 146 | 110 | 210 |
| mn_servo_p | 264 | 286 | 532 | 266 | 288 | 534 | 256 | 267 | 509 |
| mn_servo_n | 568 | 169 | 68 | 568 | 169 | 69 | 567 | 156 | 66 |
| mp_servo_o | 74 | 335 | 578 | 76 | 336 | 579 | 68 | 331 | 562 |

Every device keeps 50 mV or more. The least figures are the input device at ss_hot (68 mV), the servo's input device at ff_hot (68 mV) and the tail of the load loop at ss_cold (69 mV). Extraction costs at most 5 mV against the schematic of the same sizing, on the tail, whose extracted source lies a little above VSS. Against step 3a the input device lost 12 mV at ss_hot, because the sensing nodes now sit 13 mV above VTGT there (section 6.2). The tuning pair carries no current with VTUNE at 0 and is judged only at the largest trim (section 6.5), which the extracted benches reach in step 6 of the release plan.

Made by `.venv/bin/python scripts/study_stage1.py --parts extracted --markdown --jobs 3` on the extracted netlist of the sign-off run above (`build/signoff/capsense_amp/netlists/capsense_amp.spice`). `tests/test_headroom.py` covers how the study finds each device's fingers and reads the least of them.

### 13.5 Gain and offset beside the estimate

The stage-1 gain and offset of the sign-off run are given below beside the estimate of section 5.3 and the hand calculation of section 6.8.

| figure | estimate or hand | schematic (sections 6.4, 6.8) | extracted layout, sign-off |
| ------ | ---------------- | ----------------------------- | -------------------------- |
| gain at 1 MHz, tt (dB) | 21.58 | 20.64 | 20.52 |
| gain at 1 MHz, every corner (dB) | | 20.05 to 20.92 | 19.95 to 20.78 |
| offset sigma at tt (mV) | 12.93 | 9.69 over 40, 11.58 over 300 | 12.99 over 40, 12.19 over 300 |
| offset at 3 sigma at tt (mV) | 38.8 | -35.8 to 33.7 over 300 | -37.6 to 40.3 over 40, -36.1 to 37.0 over 300 |

The extracted stage loses 0.12 dB against the schematic at tt, from the wiring at S1P and S1N. The 40 samples of the extracted stage have a mean of 1.36 mV and a sigma of 12.99 mV, and 300 samples a mean of 0.46 mV and a sigma of 12.19 mV, both close to the hand figure. Their largest end, 40.3 mV over 40 and 37.0 mV over 300, lies well inside the 70 mV to which the stage is sized (finding T4) and the 100 mV of the row. The 300 samples were run with `signoff sim signoff/capsense_amp.toml op --samples 300 --corner tt -j 6 --out build/signoff-sim300` on the same tree, outside CI, in 16 min. The kit draws each device's mismatch in netlist order, and the extracted netlist orders its devices by the layout, so the 40 draws differ from those of the schematic (finding T4), and the 40-sample sigma moved from 9.69 to 12.99 mV with no change of the circuit.

### 13.6 Fault input_w_halved

The planted fault `input_w_halved` (`tests/faults/input_w_halved.patch`) halves the width of one input device, mn_in_p under INP, in the schematic and in the layout. Its twenty main fingers are drawn at 0.92 um, half the finger and still a legal one, with a poly strip up to the row's gate bar, while its cascodes and the other side keep their width. Its `build` deletes every netlist and layout and remakes them with `make build`, which stops at the first error, so a refused value would show as a crash rather than as a clean copy judged again. The faulted layout matched its faulted schematic in a scratch lvs run, so the patch changes the drawn width and the netlisted width alike. Sign-off judges the row `stage1_offset` on the faulted copy. The clean and the faulted figures of the same run are given below.

| copy | samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | row |
| ---- | ------- | --------- | ---------- | ------------------- | ------------------- | --- |
| clean | 40 | 1.36 | 12.99 | -37.6 | 40.3 | met |
| input_w_halved | 40 | -165.29 | 5.78 | -182.6 | -148.0 | failed, fault caught |

The faulted stage sits 48 mV beyond the 100 mV limit at its nearest sample end, and the clean stage 60 mV inside it. Half the width at the same current moves the input device's VGS by about n kT/q ln 2, about 25 mV at tt, which the stage's gain of 10.6 carries to about 260 mV at the output in a linear stage. The run gives 165 mV with a sigma of 5.78 mV, less than that linear figure on both counts, which points to the load diodes leaving their small-signal point at such an offset. That was not studied further. The design was not changed to make the catch.

### 13.7 Crossings

The op and ac benches of sign-off were run once, outside CI, on the extracted netlist of section 13.3 at the six crossings that the corner ranges allow beyond the seven corners (section 6.2), with the tuning pair off. The figures are given below.

| crossing | idd (uA) | stage1 (uA) | bias (uA) | offset (mV) | sensing-node common mode (V) | less VTGT (mV) | drop from A (mV) | stage-1 gain (dB) | sense (V/V) |
| -------- | -------- | ----------- | --------- | ----------- | ---------------------------- | -------------- | ---------------- | ----------------- | ----------- |
| ss_cold_1v32 | 74.99 | 53.86 | 21.13 | 0.43 | 0.732 | 8.9 | 262.5 | 20.71 | 10.84 |
| ff_hot_1v08 | 75.30 | 53.29 | 22.01 | 0.41 | 0.481 | 14.7 | 12.9 | 19.83 | 9.79 |
| ss_hot_bcs | 74.48 | 52.79 | 21.70 | 0.40 | 0.562 | 13.7 | 17.9 | 19.99 | 9.97 |
| ss_cold_bcs | 74.25 | 53.33 | 20.92 | 0.44 | 0.635 | 1.2 | 262.3 | 20.61 | 10.71 |
| ff_hot_wcs | 75.90 | 53.74 | 22.16 | 0.40 | 0.575 | 21.7 | 12.6 | 19.95 | 9.92 |
| ff_cold_wcs | 75.24 | 53.83 | 21.41 | 0.42 | 0.633 | 0.2 | 174.2 | 20.78 | 10.93 |

The stage works at every crossing and meets `stage1_gain` and the project's rows, so no crossing was added to the configuration. The lowest gain, 19.83 dB, is at the fast, hot, 1.08 V crossing. The crossings run at their own supply, so the current at 1.2 V of the `supply_current` row is not among them. Made by `.venv/bin/python scripts/study_stage1.py --parts crossings --netlist build/scratch/study/capsense_amp.pex.spice --markdown --jobs 3`, on a copy of the extracted netlist of section 13.3.

## 14. Second stage

### 14.1 Circuit

Stage 2 follows architecture section 5.1 and sits behind the stage-1 schematic of step 3a, which it uses unchanged. The module `capsense_stage2` (`kotori_cells/blocks/capsense_amp/stage2.py`) holds the stage, its loops and its reference, and `capsense_path` joins it to stage 1 as one schematic with the ports of architecture section 5.2. Every element is a kit device drawn by a primitive of the project, except the three cap_cmim capacitors, which stay single kit devices until the `CmimArray` of step 4b. `tests/test_stage2.py::test_path_has_no_ideal_element` holds the path netlist to kit devices and the project's cells. The parts are listed below in signal order, with their sizes in `sizing.py`.

| part | cells | function |
| ---- | ----- | -------- |
| AC coupling | `c_couple_p`, `c_couple_n` (cap_cmim, 20 um by 20 um) | S1P to S2P and S1N to S2N |
| input resistors | `input_resistor2` (`MosResistor`, two chains of six 0.5 um by 2 um sg13_lv_nmos units in series a side) | each input to VT2, in weak inversion at VDS near zero |
| resistor bias | `resistor_replica2` (diode of 24 units of the same finger), `resistor_copies2` (two PMOS copies on VBPR), `resistor_return2` (NMOS mirror) | the replica sets VGR at a copy of the reference current with its source on VT2, and the return mirror takes that current out of VT2 again |
| input level | `room_resistor` (19 rppd segments), `level_replica2`, one unit of `reference_sources` into the return mirror | VT2 is VDD less a room drop less the VSG of an input replica at the input device's density |
| input pair | `input_pair2` (PMOS, 16 fingers of 2.5 um by 0.5 um a side) | S2P drives the device on the OUTN side, so it raises OUTP |
| tail and reference | `reference_sources` (tail 26 units), `reference_pair` (K = 8), `reference_resistor` (6 rppd segments), `reference_top`, `reference_bottom` | PMOS beta multiplier on rppd, NMOS self-cascode mirror |
| start-up | `startup_pullup` (on VBPB), `startup_switch`, one device of `reference_bottom` | pulls VBPR down into RA while the reference carries no current |
| folding sinks | `fold_sinks` (10 units of four 2.4 um by 2 um fingers a side, on VBN) | 40 uA a side from IBIAS |
| DC feedback pair | `feedback_pair` (4 fingers of 1.8 um by 2 um a side) | gates FBP and FBN, on VBN in `capsense_path` until the offset loop drives them |
| cascodes | `cascode2_p`, `cascode2_n` (8 units of two 1.84 um by 0.5 um fingers, gates on VTGT) | the stage-1 input density on the target level VTGT |
| linear load | `load_sources2` (PMOS, 8 fingers of 4 um by 2 um a side), `load_resistor` (two runs of 10 rppd segments, midpoint VMID) | gain from the load resistance, linear over the swing (finding W1) |
| load loop | `cm2_pair`, `cm2_tail`, `cm2_load`, `cm2_load_ref`, `cm2_mirror`, `c_cm2` (cap_cmim, 26 um by 26 um, VBP2 to VMID), `output_replica`, `output_sink` | drives VBP2 until VMID sits at VCM2, the level of a load-source replica |

The load resistance replaces the diode loads of the feasibility sketch (finding W1). The outputs are high impedance for the common mode, so the load loop is compensated by a capacitor from its control node VBP2 to the midpoint VMID, which carries no differential signal. Both drains of the loop's NMOS pair sit on PMOS diodes, and the two currents reach VBP2 through a PMOS mirror and a PMOS and NMOS mirror. With the reference device's drain on VBP2 itself, as first drawn, that device kept -10 mV of headroom at ff_hot_wcs while the loop's tail kept 31 mV at ss_cold. In exploratory runs of scratch copies, which are not part of the committed benches, none of seven variants of the output replica's density, the load sources' width and the pair's length gave both 50 mV, because both margins rest on the output level and the pair's VGS, which move apart with temperature.

The tail comes from a constant-gm reference on the load's resistor type (finding Z1). Each of its two branches stands on a self-cascode pair, a wide top device over a long, weak bottom device on one gate, so the branches match where two plain long devices do not (finding Z2). The input level's branch current is one unit of the reference, mirrored out of VT2 by the return mirror. A self-cascode sink for it, as first drawn, left VT2 too low for its composite device at ss_hot (-72 mV of headroom).

### 14.2 Input resistors

Each input is held at VT2 by a chain of six sg13_lv_nmos units in series, gated from VGR. A diode-connected replica of 24 units of the same 0.5 um by 2 um finger, with its source on VT2, carries a copy of the reference current and sets VGR, and a second copy returns that current out of VT2. In weak inversion at VDS near zero a chain conducts Vt over its current density, so its resistance is Vt times the replica's W/L over the chain's, divided by the replica current. A unit of the primitive holds two chains in parallel, so the ratio is 24 times 6 over 2, which is 72. Because the chain and the replica are built from one finger, their threshold and narrow-width terms cancel in the ratio. The replica current follows the reference, whose current rises with Vt over the rppd resistance, so the resistance stays within a factor of 2.4 over the corners, from 17.1 MOhm at ff_hot_1v08 to 41.7 MOhm at ss_cold_1v32 (section 14.5).

The chain measures 23.6 % above the hand formula at tt (section 14.7). The replica sits at a VDS equal to its VGS (0.19 V at tt), and the drain-induced barrier lowering of a 2 um device raises its current by about that much against the chain at VDS near zero. The difference grows with the replica's VGS, so it is largest at the cold corners (+39.5 % at ss_cold) and smallest at 125 C, where the fast corners fall 5 to 18 % below the formula.

The inputs then sit 0.13 to 0.94 mV above VT2, the input gate current through the chain. The coupling capacitor and the input gate give about 0.75 pF on each input, so the high-pass corner lies between 4.5 and 12.4 kHz.

### 14.3 Operating point

The first stage-2 schematic had no operating point that ngspice found by Newton's method (design review, section 12, finding P1). Its inputs hung on pseudo-resistors that carried pA of gate current, so their level was the product of a pA current and a resistance that spans decades over the corners. The whole DC system was then ill-conditioned, and Newton, gmin stepping and source stepping all failed, even at 125 C. The benches also set `abstol=1e-15`, which on its own kept the op from converging at 125 C (finding P2).

The current-biased resistors above give each input a resistance of tens of MOhm to a low-impedance level, and the benches and the temperature sweep now run with `gmin=1e-15 reltol=1e-5 itl1=1000` and abstol at its default (`sim.OPTIONS`). The design bench `benches/stage2/path.sp`, run by `scripts/study_stage2.py`, starts every corner from the sweep and refuses an op that falls back from Newton's method or that moves INP, A, S2P, S2N, OUTP, OUTN or VT2 by more than 1 mV from the sweep. Every one of the 13 corners and crossings converged by Newton from the sweep, the largest gap being 0.007 mV (section 14.4). `tests/test_path_op.py` holds the settled op, the bounds of the study and the second checks at tt and ss_cold in CI.

A plain op from nothing still needs dynamic gmin stepping at tt, although it then lands on the swept point (INP 0.6089 V, S2P within 0.1 mV at tt and at ss_cold), so the case `tests/test_path_op.py::test_whole_path_op_converges_by_newton` stays a listed miss (`kotori:miss:path_op_newton`).

The stage-1 sign-off benches (`benches/capsense_amp/common.inc`) use the same options. `signoff run signoff/capsense_amp.toml` on commit e1eaa91 gave the stage-1 rows as before to the printed digits (`stage1_gain` 19.95 to 20.78 dB, `supply_current` 74.41 to 75.95 uA, `stage1_offset` -37.6 to 40.3 mV at 3 sigma) and caught `input_w_halved` at -182.6 to -148.0 mV, as in section 13.6.

### 14.4 Whole path

The design bench was run at the seven corners and the six crossings with the tuning pair off, FBP and FBN on the replica level VBN and 0.5 pF from each output to VSS. Each figure below comes from an op that converged by Newton from the temperature sweep. The gain is referred to the open-circuit bridge voltage, and the budget columns give the bridge's attenuation, stage 1 from INP less INN, the coupling from S1P less S1N to S2P less S2N and stage 2 from its own input, all at 1 MHz. The currents are the stage-1 tails, the stage-2 branches from VDD, the rest of the VDD current with the IBIAS reference as bias, and the total.

| corner | gain dB | 100k dB | 2M dB | bridge dB | stage 1 dB | coupling dB | stage 2 dB | real S1 | real out | noise nV/rtHz | stage 1 uA | stage 2 uA | bias uA | idd uA | least headroom mV | op, largest gap to the sweep |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 41.97 | +0.19 | -0.58 | -2.49 | 20.63 | -2.03 | 25.86 | 10.7 | 121 | 14.80 | 52.0 | 89.2 | 30.3 | 171.5 | 117 (mp_tail2) | Newton, 0.002 mV (inp) |
| ss_hot | 41.49 | +0.24 | -0.71 | -2.46 | 20.08 | -1.88 | 25.76 | 10.1 | 114 | 19.48 | 51.7 | 88.7 | 30.4 | 170.9 | 90 (mn_sink2_n) | Newton, 0.003 mV (xdut.a) |
| ss_cold | 42.06 | +0.22 | -0.63 | -2.57 | 20.74 | -1.78 | 25.67 | 10.9 | 123 | 12.26 | 51.5 | 88.1 | 27.6 | 167.2 | 70 (mp_tail2) | Newton, 0.001 mV (xdut.a) |
| ff_hot | 41.21 | +0.13 | -0.53 | -2.46 | 20.04 | -2.40 | 26.04 | 10 | 112 | 19.44 | 52.6 | 90.7 | 34.4 | 177.7 | 101 (mp_source2_n) | Newton, 0.001 mV (inp) |
| ff_cold | 41.96 | +0.13 | -0.47 | -2.56 | 20.91 | -2.25 | 25.86 | 11.1 | 122 | 11.95 | 51.9 | 89.8 | 30.9 | 172.6 | 122 (mp_tail2) | Newton, 0.001 mV (xdut.a) |
| sf | 41.86 | +0.19 | -0.57 | -2.47 | 20.60 | -2.05 | 25.79 | 10.7 | 120 | 14.80 | 51.8 | 89.1 | 30.3 | 171.2 | 117 (mp_tail2) | Newton, 0.005 mV (inp) |
| fs | 42.10 | +0.19 | -0.59 | -2.51 | 20.70 | -2.02 | 25.93 | 10.8 | 123 | 14.77 | 52.1 | 89.3 | 30.2 | 171.7 | 117 (mp_tail2) | Newton, 0.004 mV (inp) |
| ss_cold_1v32 | 42.53 | +0.23 | -0.65 | -2.52 | 20.84 | -1.76 | 25.96 | 11 | 129 | 12.07 | 52.0 | 88.8 | 28.5 | 169.3 | 100 (mp_tail2) | Newton, 0.006 mV (xdut.a) |
| ff_hot_1v08 | 40.73 | +0.11 | -0.52 | -2.51 | 19.92 | -2.44 | 25.75 | 9.89 | 106 | 19.72 | 52.1 | 90.1 | 33.2 | 175.4 | 105 (mp_source2_n) | Newton, 0.000 mV (inp) |
| ss_hot_bcs | 41.04 | +0.16 | -0.55 | -2.46 | 20.08 | -2.36 | 25.79 | 10.1 | 109 | 19.47 | 51.7 | 89.3 | 32.4 | 173.4 | 96 (mn_sink2_p) | Newton, 0.007 mV (inp) |
| ss_cold_bcs | 41.66 | +0.15 | -0.48 | -2.57 | 20.74 | -2.21 | 25.70 | 10.9 | 118 | 12.21 | 51.5 | 88.3 | 29.0 | 168.8 | 68 (mp_tail2) | Newton, 0.006 mV (inp) |
| ff_hot_wcs | 41.39 | +0.20 | -0.65 | -2.46 | 20.04 | -1.91 | 25.72 | 10 | 113 | 19.44 | 52.6 | 90.2 | 32.1 | 174.9 | 88 (mp_source2_p) | Newton, 0.001 mV (outn) |
| ff_cold_wcs | 42.31 | +0.20 | -0.61 | -2.56 | 20.91 | -1.81 | 25.76 | 11.1 | 126 | 11.99 | 51.9 | 89.6 | 29.2 | 170.7 | 124 (mp_tail2) | Newton, 0.001 mV (inp) |

The whole path lies at 40.73 to 42.53 dB at every corner and crossing, inside the aim of 40 to 43 dB and the 37 to 46 dB of the `gain_1m` row, with 100 kHz and 2 MHz within 0.71 dB of 1 MHz. Stage 2 gives 25.67 to 26.04 dB from its own input, a spread of 0.37 dB, because the tail follows the constant-gm reference on the load's resistor type (finding Z1). The real parts of both gains are positive everywhere, so S1P rises with INP and OUTP with INP. The noise at 1 MHz stays under 19.72 nV/rtHz against the 40 nV/rtHz of the `noise_1m` row, and at tt it lies 3.2 % above the 14.34 nV/rtHz of the stage-1 design bench alone (section 5.3), a second simulation of the same figure that leaves that much for the coupling and stage 2 behind a stage-1 gain of 10.7. Stage 2 draws at most 90.7 uA against its 110 uA, the bias at most 34.4 uA against 35 uA (ff_hot, where the reference runs fastest), and the total at most 177.7 uA against the 250 uA of the `supply_current` row. At tt the noise and the supply current give a noise-efficiency factor of 7.47.

### 14.5 Levels and input bias

The stage-2 levels, the input bias and the reference's branches are given below. The replica column is the current of the resistors' replica, and the return column the current that the return mirror takes out of VT2, the returned copy together with the input level's unit.

| corner | VT2 | VGR | S2P less VT2 mV | S2N less VT2 mV | input resistor MOhm | high-pass kHz | replica uA | return uA | CS | FP | OUTP | VCM2 | tail | cascode | branch unit | branch K | K over unit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.535 | 0.724 | +0.381 | +0.381 | 30.5 | 6.54 | 0.076 | 1.646 | 0.974 | 0.274 | 0.774 | 0.759 | 33.0 | 25.9 | 1.280 | 1.275 | 0.9962 |
| ss_hot | 0.373 | 0.494 | +0.165 | +0.165 | 31.9 | 5.71 | 0.085 | 1.773 | 0.815 | 0.255 | 0.662 | 0.649 | 39.6 | 22.5 | 1.525 | 1.505 | 0.9871 |
| ss_cold | 0.436 | 0.722 | +0.140 | +0.139 | 40.2 | 4.63 | 0.050 | 1.050 | 0.926 | 0.214 | 0.579 | 0.576 | 22.8 | 30.7 | 0.899 | 0.897 | 0.9981 |
| ff_hot | 0.619 | 0.687 | +0.938 | +0.938 | 19.5 | 10.95 | 0.120 | 2.603 | 0.989 | 0.365 | 1.009 | 0.980 | 50.3 | 17.9 | 1.923 | 1.882 | 0.9789 |
| ff_cold | 0.700 | 0.920 | +0.423 | +0.423 | 25.2 | 8.64 | 0.076 | 1.644 | 1.113 | 0.307 | 0.918 | 0.901 | 29.1 | 28.0 | 1.132 | 1.126 | 0.9945 |
| sf | 0.560 | 0.778 | +0.577 | +0.577 | 30.4 | 6.54 | 0.079 | 1.650 | 0.974 | 0.286 | 0.801 | 0.787 | 33.0 | 25.9 | 1.278 | 1.274 | 0.9965 |
| fs | 0.512 | 0.672 | +0.246 | +0.246 | 30.1 | 6.63 | 0.074 | 1.644 | 0.974 | 0.262 | 0.748 | 0.734 | 33.0 | 26.0 | 1.281 | 1.276 | 0.9958 |
| ss_cold_1v32 | 0.642 | 0.949 | +0.140 | +0.140 | 41.7 | 4.46 | 0.050 | 1.206 | 1.136 | 0.294 | 0.824 | 0.813 | 23.0 | 30.8 | 0.903 | 0.899 | 0.9964 |
| ff_hot_1v08 | 0.422 | 0.471 | +0.940 | +0.940 | 17.1 | 12.43 | 0.118 | 2.372 | 0.786 | 0.284 | 0.764 | 0.743 | 49.7 | 18.0 | 1.901 | 1.873 | 0.9850 |
| ss_hot_bcs | 0.362 | 0.490 | +0.163 | +0.163 | 26.1 | 8.18 | 0.105 | 2.159 | 0.818 | 0.261 | 0.663 | 0.649 | 49.0 | 18.1 | 1.892 | 1.874 | 0.9904 |
| ss_cold_bcs | 0.428 | 0.719 | +0.127 | +0.127 | 32.4 | 6.74 | 0.063 | 1.290 | 0.926 | 0.212 | 0.580 | 0.575 | 28.4 | 28.0 | 1.120 | 1.119 | 0.9984 |
| ff_hot_wcs | 0.624 | 0.686 | +0.929 | +0.929 | 23.0 | 7.98 | 0.097 | 2.161 | 0.982 | 0.358 | 1.008 | 0.980 | 40.8 | 22.4 | 1.558 | 1.516 | 0.9733 |
| ff_cold_wcs | 0.708 | 0.924 | +0.451 | +0.451 | 31.0 | 5.99 | 0.061 | 1.344 | 1.112 | 0.307 | 0.918 | 0.901 | 23.4 | 30.8 | 0.908 | 0.903 | 0.9939 |

The inputs sit 0.13 to 0.94 mV above VT2, so the input gate current through the chains moves them by less than a mV. The input resistors span 17.1 to 41.7 MOhm, inside the 10 to 50 MOhm of architecture section 5.1, and the high-pass corner of the whole path, where the gain falls 3 dB below its value at 1 MHz, lies between 4.46 and 12.43 kHz, under the 20 kHz limit. The two branches of the reference agree within 2.7 % at every corner (finding Z2), and the tail follows them from 22.8 uA at ss_cold to 50.3 uA at ff_hot.

### 14.6 Headroom

The headroom |VDS| less VDSAT of every stacked device of stage 2 and its bias is given below in mV, with VDSAT from the PSP model. Diode-connected devices sit at VDS = VGS and are left out.

| device | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | ss_cold_1v32 | ff_hot_1v08 | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs | ff_cold_wcs | least |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| mp_tail2 | 117 | 122 | 70 | 186 | 122 | 117 | 117 | 100 | 149 | 116 | 68 | 195 | 124 | 68 |
| mp_in2_p | 574 | 396 | 616 | 456 | 705 | 562 | 587 | 746 | 334 | 389 | 616 | 460 | 707 | 334 |
| mn_sink2_p | 147 | 90 | 111 | 201 | 206 | 160 | 136 | 193 | 120 | 96 | 110 | 194 | 206 | 90 |
| mn_fb_p | 148 | 91 | 113 | 202 | 207 | 161 | 136 | 194 | 120 | 97 | 111 | 195 | 206 | 91 |
| mn_cas2_p | 381 | 256 | 269 | 494 | 515 | 397 | 367 | 435 | 329 | 253 | 272 | 499 | 514 | 253 |
| mp_source2_p | 231 | 189 | 325 | 101 | 233 | 205 | 256 | 320 | 105 | 202 | 330 | 88 | 228 | 88 |
| mp_in2_n | 574 | 396 | 616 | 456 | 705 | 562 | 587 | 746 | 334 | 389 | 616 | 460 | 707 | 334 |
| mn_sink2_n | 147 | 90 | 111 | 201 | 206 | 160 | 136 | 193 | 120 | 96 | 110 | 194 | 206 | 90 |
| mn_fb_n | 148 | 91 | 113 | 202 | 207 | 161 | 136 | 194 | 120 | 97 | 111 | 195 | 206 | 91 |
| mn_cas2_n | 381 | 256 | 269 | 494 | 515 | 397 | 367 | 435 | 329 | 253 | 272 | 499 | 514 | 253 |
| mp_source2_n | 231 | 189 | 325 | 101 | 233 | 205 | 256 | 320 | 105 | 202 | 330 | 88 | 228 | 88 |
| mn_cm2_tail | 278 | 139 | 70 | 524 | 449 | 280 | 276 | 282 | 309 | 139 | 70 | 524 | 450 | 70 |
| mn_cm2_sense | 269 | 234 | 340 | 171 | 278 | 292 | 248 | 358 | 153 | 234 | 340 | 171 | 278 | 153 |
| mn_cm2_ref | 285 | 248 | 345 | 202 | 297 | 307 | 263 | 371 | 176 | 249 | 345 | 202 | 297 | 176 |
| mp_cm2_out | 418 | 383 | 517 | 252 | 408 | 392 | 442 | 515 | 254 | 357 | 508 | 278 | 417 | 252 |
| mp_cm2_rout | 798 | 661 | 623 | 987 | 947 | 776 | 820 | 860 | 748 | 661 | 623 | 987 | 947 | 623 |
| mn_cm2_mout | 534 | 377 | 367 | 745 | 711 | 560 | 510 | 606 | 505 | 403 | 376 | 719 | 702 | 367 |
| mp_rin2_copy | 367 | 442 | 273 | 487 | 313 | 312 | 418 | 286 | 462 | 444 | 276 | 489 | 311 | 273 |
| mp_rin2_return | 837 | 699 | 673 | 1001 | 982 | 816 | 857 | 913 | 762 | 682 | 664 | 1016 | 991 | 664 |
| mn_rin2_sink | 413 | 211 | 343 | 452 | 604 | 438 | 390 | 548 | 256 | 196 | 333 | 462 | 613 | 196 |
| mn_out_sink | 635 | 486 | 476 | 817 | 801 | 662 | 608 | 714 | 579 | 486 | 476 | 817 | 801 | 476 |
| mp_level2_source | 838 | 699 | 673 | 1002 | 984 | 817 | 857 | 913 | 763 | 683 | 664 | 1017 | 993 | 664 |
| mp_ref_k | 583 | 331 | 485 | 623 | 795 | 559 | 606 | 725 | 385 | 287 | 463 | 665 | 817 | 287 |
| mn_ref_top_a | 505 | 275 | 396 | 579 | 718 | 526 | 485 | 632 | 346 | 235 | 376 | 617 | 738 | 235 |

Every device keeps 50 mV or more at every corner and crossing. The least figures are the input pair's tail at ss_cold_bcs (68 mV), where the input level sits lowest against the supply, the load loop's tail at ss_cold (70 mV) and the load sources at ff_hot_wcs (88 mV).

### 14.7 Second checks

Three figures of the study are compared below with a hand formula or a model at every corner, and held at tt. The input resistor is compared with Vt times the replica's W/L over the chain's (72), divided by the replica current (section 14.2). The high-pass corner is compared with 1/(2 pi R C), with R the input resistor and C the coupling capacitor and the input device's gate (cgg and both overlaps) from the op. The stage-2 gain at 100 kHz is compared with a model of the folding node from the op at tt (finding Y3): the input gm drives the folding node, whose own conductance (sink, feedback device and input device) shares the current with the cascode's source, and each output sees half the load, the load source and the cascode's output conductance degenerated by the folding node.

| corner | figure | bench | hand or model | difference | at tt |
| --- | --- | --- | --- | --- | --- |
| tt | input resistor (MOhm) | 30.47 | 24.65 | +23.6 % | met |
| tt | high-pass corner (kHz) | 6.538 | 7.08 | -7.7 % | met |
| tt | stage-2 gain at 100 kHz (dB) | 26.07 | 25.46 | +0.60 dB | met |
| ss_hot | input resistor (MOhm) | 31.93 | 29.12 | +9.6 % |  |
| ss_hot | high-pass corner (kHz) | 5.713 | 6.282 | -9.1 % |  |
| ss_hot | stage-2 gain at 100 kHz (dB) | 26.02 | 25.22 | +0.80 dB |  |
| ss_cold | input resistor (MOhm) | 40.16 | 28.8 | +39.5 % |  |
| ss_cold | high-pass corner (kHz) | 4.628 | 5.001 | -7.5 % |  |
| ss_cold | stage-2 gain at 100 kHz (dB) | 25.9 | 25.16 | +0.74 dB |  |
| ff_hot | input resistor (MOhm) | 19.54 | 20.63 | -5.3 % |  |
| ff_hot | high-pass corner (kHz) | 10.95 | 11.92 | -8.1 % |  |
| ff_hot | stage-2 gain at 100 kHz (dB) | 26.22 | 25.77 | +0.45 dB |  |
| ff_cold | input resistor (MOhm) | 25.23 | 19.06 | +32.4 % |  |
| ff_cold | high-pass corner (kHz) | 8.644 | 9.238 | -6.4 % |  |
| ff_cold | stage-2 gain at 100 kHz (dB) | 26.03 | 25.6 | +0.43 dB |  |
| sf | input resistor (MOhm) | 30.44 | 23.63 | +28.8 % |  |
| sf | high-pass corner (kHz) | 6.539 | 7.075 | -7.6 % |  |
| sf | stage-2 gain at 100 kHz (dB) | 25.99 | 25.4 | +0.59 dB |  |
| fs | input resistor (MOhm) | 30.09 | 25.27 | +19.1 % |  |
| fs | high-pass corner (kHz) | 6.629 | 7.185 | -7.7 % |  |
| fs | stage-2 gain at 100 kHz (dB) | 26.14 | 25.53 | +0.61 dB |  |
| ss_cold_1v32 | input resistor (MOhm) | 41.73 | 28.65 | +45.7 % |  |
| ss_cold_1v32 | high-pass corner (kHz) | 4.459 | 4.817 | -7.4 % |  |
| ss_cold_1v32 | stage-2 gain at 100 kHz (dB) | 26.19 | 25.6 | +0.59 dB |  |
| ff_hot_1v08 | input resistor (MOhm) | 17.11 | 20.87 | -18.1 % |  |
| ff_hot_1v08 | high-pass corner (kHz) | 12.43 | 13.6 | -8.6 % |  |
| ff_hot_1v08 | stage-2 gain at 100 kHz (dB) | 25.94 | 25.37 | +0.57 dB |  |
| ss_hot_bcs | input resistor (MOhm) | 26.12 | 23.47 | +11.3 % |  |
| ss_hot_bcs | high-pass corner (kHz) | 8.184 | 8.981 | -8.9 % |  |
| ss_hot_bcs | stage-2 gain at 100 kHz (dB) | 25.98 | 25.27 | +0.71 dB |  |
| ss_cold_bcs | input resistor (MOhm) | 32.43 | 23.12 | +40.3 % |  |
| ss_cold_bcs | high-pass corner (kHz) | 6.744 | 7.244 | -6.9 % |  |
| ss_cold_bcs | stage-2 gain at 100 kHz (dB) | 25.87 | 25.22 | +0.65 dB |  |
| ff_hot_wcs | input resistor (MOhm) | 23.03 | 25.38 | -9.3 % |  |
| ff_hot_wcs | high-pass corner (kHz) | 7.983 | 8.656 | -7.8 % |  |
| ff_hot_wcs | stage-2 gain at 100 kHz (dB) | 25.96 | 25.46 | +0.50 dB |  |
| ff_cold_wcs | input resistor (MOhm) | 31.01 | 23.57 | +31.5 % |  |
| ff_cold_wcs | high-pass corner (kHz) | 5.99 | 6.436 | -6.9 % |  |
| ff_cold_wcs | stage-2 gain at 100 kHz (dB) | 25.98 | 25.49 | +0.49 dB |  |

All three are met at tt: the resistor by 23.6 % against 35 %, the corner by 7.7 % against 20 % and the gain by 0.60 dB against 1 dB. The corner lies 6 to 9 % under the formula at every corner. Part of that comes from its definition, because the gain at 1 MHz, from which the 3 dB are counted, already lies 0.11 to 0.24 dB under the gain at 100 kHz, and that moves a single-pole corner down by about 4 %. The rest was not traced further. The model of the folding node sits 0.43 to 0.80 dB under the bench. `tests/test_path_op.py::test_second_checks_at_tt` holds the three at tt in CI.

Every table of sections 14.4 to 14.7 was made by `.venv/bin/python scripts/study_stage2.py --parts path --markdown --jobs 3` on commit 58908c8.

### 14.8 Loops, power-up and start-up

The load's common-mode loop was opened at the gate of `mn_cm2_sense` with Middlebrook's double injection, as the stage-1 loops are (section 6.6), in `benches/stage2/loop.sp` run by `kotori_cells/design/stage2_loops.py`. The compensation capacitor runs from VBP2 to VMID, so the loop's paths through the load sources and the outputs and through the capacitor meet at VMID, ahead of that gate. The hand figure is the sense pair's gm over the conductance at VBP2 (the two mirror outputs), times the load source's gm over the outputs' common-mode conductance (the source and the cascode). The load itself carries no common-mode current. The loop is given below at every corner and crossing.

| corner | DC loop gain dB | hand dB | gain over hand | unity gain MHz | phase margin deg | aim 45 deg |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 67.99 | 67.33 | 1.079 | 2.51 | 71.4 | meets |
| ss_hot | 64.05 | 63.54 | 1.060 | 1.58 | 75.5 | meets |
| ss_cold | 68.54 | 68.27 | 1.031 | 2.48 | 74.4 | meets |
| ff_hot | 64.96 | 64.21 | 1.090 | 2.24 | 68.7 | meets |
| ff_cold | 70.18 | 69.22 | 1.117 | 3.85 | 65.4 | meets |
| sf | 67.46 | 66.85 | 1.073 | 2.48 | 71.6 | meets |
| fs | 68.46 | 67.77 | 1.082 | 2.55 | 71.3 | meets |
| ss_cold_1v32 | 70.84 | 70.16 | 1.081 | 2.80 | 72.6 | meets |
| ff_hot_1v08 | 63.22 | 62.61 | 1.073 | 2.11 | 69.7 | meets |
| ss_hot_bcs | 64.19 | 63.53 | 1.079 | 1.91 | 71.7 | meets |
| ss_cold_bcs | 68.58 | 68.26 | 1.038 | 3.01 | 70.9 | meets |
| ff_hot_wcs | 63.88 | 63.24 | 1.077 | 1.84 | 72.8 | meets |
| ff_cold_wcs | 70.01 | 69.08 | 1.112 | 3.18 | 69.5 | meets |
| worst | 63.22 (ff_hot_1v08) |  |  | 1.58 (ss_hot) | 65.4 (ff_cold) | meets |

The loop keeps 65.4 degrees or more at its first unity crossing, with 0.5 pF on each output, at every corner and crossing, and its DC gain agrees with the hand figure within a factor of 1.12. With the first compensation capacitor of 18 um a side it kept only 34.9 degrees at ff_cold and 42.3 degrees at ff_cold_wcs, because the mirrors behind the loop's pair (section 14.1) add poles near the crossing. The capacitor is now 26 um a side (676 um2), which halves the unity-gain frequency.

The whole path was started from VDD = 0 with VDD and the IBIAS supply ramping to the corner's supply in 1 us (`benches/stage2/powerup.sp`). The run starts from its own op at VDD = 0 rather than from all nodes at 0 V (uic), because in a trial of this deck with uic the first step swung VBPR to -0.97 V within 0.1 ps, which kicks the reference on whatever its start-up circuit does. The reference current IIB ramps with its supply, because a fixed 10 uA lifts IBIAS to about 5 V at VDD = 0. Each node is timed to within 1 mV of the settled op, and must reach it within the first half of the 40 ms run (10 000 steps of at most 4 us). The times are given below in us.

| corner | run ms | max step us | S2P | S2N | VT2 | VGR | CS | FP | FN | OUTP | OUTN | VBP2 | VMID | VBPR |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 40 | 4 | 378 | 378 | 11.2 | 11.2 | 374 | 130 | 130 | 11.2 | 11.2 | 174 | 10.5 | 9.36 |
| ff_hot | 40 | 4 | 192 | 192 | 7.72 | 7.72 | 188 | 83.5 | 83.5 | 35.5 | 35.5 | 108 | 35.5 | 6.21 |
| longest |  |  | 378 (ss_cold) | 378 (ss_cold) | 11.2 (ss_cold) | 11.2 (ss_cold) | 374 (ss_cold) | 130 (ss_cold) | 130 (ss_cold) | 35.5 (ff_hot) | 35.5 (ff_hot) | 174 (ss_cold) | 35.5 (ff_hot) | 9.36 (ss_cold) |

The stage-2 inputs and the tail node CS are the slowest, 378 us at ss_cold, because the inputs charge through the input resistors onto the coupling capacitors. Every node ends within 1 uV of the settled op, as the table below gives in uV.

| corner | S2P | S2N | VT2 | VGR | CS | FP | FN | OUTP | OUTN | VBP2 | VMID | VBPR |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | +0.09 | +0.18 | +0.11 | +0.10 | +0.10 | -0.05 | +0.04 | -0.89 | +0.88 | -0.03 | -0.00 | +0.02 |
| ff_hot | +0.15 | +0.11 | +0.03 | +0.03 | +0.11 | +0.01 | -0.04 | +0.37 | -0.38 | -0.02 | -0.01 | +0.01 |
| largest | +0.15 (ff_hot) | +0.18 (ss_cold) | +0.11 (ss_cold) | +0.10 (ss_cold) | +0.11 (ff_hot) | -0.05 (ss_cold) | -0.04 (ff_hot) | -0.89 (ss_cold) | +0.88 (ss_cold) | -0.03 (ss_cold) | -0.01 (ff_hot) | +0.02 (ss_cold) |

The reference's start-up was judged from a VDD ramp at every corner and crossing by its unit branch `mp_ref_unit`, which must hold 90 % of its settled current from some time on to the end of the run (`benches/stage2/startup.sp`). A beta multiplier that starts on a fast ramp by capacitive kick can stay off on a slow one, so the three corners slowest to start on the 1 us ramp were run again on a 1 ms ramp. The results are given below.

| corner | ramp us | run us | max step ns | settled unit uA | last % | held from us | VDD then V | tail last % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 200 | 20 | 1.280 | 100.0 | 5.87 | 1.200 | 99.7 |
| ss_hot | 1 | 200 | 20 | 1.525 | 100.0 | 6.19 | 1.080 | 99.6 |
| ss_cold | 1 | 200 | 20 | 0.899 | 100.0 | 8.16 | 1.080 | 98.6 |
| ff_hot | 1 | 200 | 20 | 1.923 | 100.0 | 4.92 | 1.320 | 100.0 |
| ff_cold | 1 | 200 | 20 | 1.132 | 100.0 | 5.45 | 1.320 | 99.9 |
| sf | 1 | 200 | 20 | 1.278 | 100.0 | 5.76 | 1.200 | 99.7 |
| fs | 1 | 200 | 20 | 1.281 | 100.0 | 5.98 | 1.200 | 99.7 |
| ss_cold_1v32 | 1 | 200 | 20 | 0.903 | 100.0 | 6.14 | 1.320 | 98.2 |
| ff_hot_1v08 | 1 | 200 | 20 | 1.901 | 100.0 | 5.07 | 1.080 | 100.0 |
| ss_hot_bcs | 1 | 200 | 20 | 1.892 | 100.0 | 6.02 | 1.080 | 100.0 |
| ss_cold_bcs | 1 | 200 | 20 | 1.120 | 100.0 | 8.4 | 1.080 | 99.7 |
| ff_hot_wcs | 1 | 200 | 20 | 1.558 | 100.0 | 5.07 | 1.320 | 99.9 |
| ff_cold_wcs | 1 | 200 | 20 | 0.908 | 100.1 | 5.5 | 1.320 | 99.3 |
| ss_cold_bcs | 1000 | 2000 | 200 | 1.120 | 100.0 | 674 | 0.728 | 100.0 |
| ss_cold | 1000 | 2000 | 200 | 0.899 | 100.0 | 657 | 0.709 | 100.0 |
| ss_hot | 1000 | 2000 | 200 | 1.525 | 100.0 | 609 | 0.657 | 100.0 |
| worst, 1 us ramp |  |  |  |  | 100.0 (ff_hot_1v08) | 8.4 (ss_cold_bcs) |  |  |
| worst, 1000 us ramp |  |  |  |  | 100.0 (ss_cold) | 674 (ss_cold_bcs) |  |  |
EXIT 0


The reference leaves the zero-current state at every corner and crossing on the 1 us ramp, within 8.4 us (ss_cold_bcs), and at the three slowest corners on the 1 ms ramp, where it starts at 0.66 to 0.73 V of VDD. In an earlier run of the same benches on a 10 ms ramp at ss_cold and ss_cold_bcs, before the compensation capacitor was enlarged, it started at 0.56 and 0.58 V, lower than on the 1 ms ramp, so the start-up does not rest on a capacitive kick.

Every table of this section was made by `.venv/bin/python scripts/study_stage2.py --parts loops --markdown --jobs 3` on commit 58908c8. `tests/test_stage2_loops.py` holds the loop's DC gain at tt within a factor of 1.4 of the hand figure.

### 14.9 Feedback-gate window and raw offset

Step 5a drives FBP and FBN from the offset loop, so the range of their level over which stage 2 keeps working was measured with both gates on one driven net FBX (`capsense_path_fbx`, `benches/stage2/window.sp`, `kotori_cells/design/stage2_offset.py`). The first point drives FBX from VBN and is settled and checked like the corners. The level is then walked out from VBN in 10 mV steps, each op starting from the one before and held within 1 mV of the first point's sweep at the nets ahead of the folding nodes, until a stacked stage-2 device falls under 50 mV of headroom or the gain at 1 MHz moves by 1 dB. The window at ss_cold, ss_hot and ff_hot is given below.

| corner | VBN | low end | set by | high end | set by | centre | centre less VBN mV | gain on VBN dB | set aside, short on VBN | op on VBN, gap to the sweep mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0.353 | 0.150 | last level run, 0.150 V | 0.450 | headroom of mn_fb_p, mn_fb_n (47 mV) at 0.460 V | 0.300 | -53 | 42.06 | none | 0.005 (inp) |
| ss_hot | 0.250 | 0.150 | last level run, 0.150 V | 0.330 | headroom of mn_fb_p, mn_fb_n (45 mV) at 0.340 V | 0.240 | -10 | 41.49 | none | 0.002 (inp) |
| ff_hot | 0.162 | 0.150 | last level run, 0.150 V | 0.300 | gain -1.02 dB at 0.310 V | 0.225 | +63 | 41.21 | none | 0.000 (xdut.a) |

The low end of every window is the lowest level run, 0.15 V, where the feedback pair is off and nothing fails, so the window's real low end lies lower. The high end is set by the feedback devices' own headroom at ss_cold and ss_hot (their drains sit on the folding nodes, 0.20 to 0.25 V) and by the gain at ff_hot. The folding sinks are a mirror and hold their current, so current that the feedback pair draws is carried by the cascodes and the load sources, which raises the cascode current (30.7 to 42.8 uA a side at ss_cold) and lowers the load sources' headroom. The levels at each end and the first level outside are given below.

| corner | FBX V | least headroom mV | gain change dB | feedback uA | cascode uA | FP | mn_fb_p | mn_sink2_p | mn_cas2_p | mp_source2_p | bounds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0.150 | 70 (mp_tail2) | +0.12 | 0.00 | 28.11 | 0.217 | 132 | 114 | 267 | 330 | inside |
| ss_cold | 0.353 (VBN) | 70 (mp_tail2) | +0.00 | 2.68 | 30.70 | 0.214 | 113 | 111 | 269 | 325 | inside |
| ss_cold | 0.450 | 55 (mn_fb_n) | -0.42 | 15.13 | 42.77 | 0.202 | 55 | 100 | 275 | 303 | inside |
| ss_cold | 0.460 | 47 (mn_fb_n) | -0.49 | 17.21 | 44.79 | 0.200 | 47 | 98 | 276 | 300 | outside: headroom of mn_fb_p, mn_fb_n (47 mV) |
| ss_hot | 0.150 | 95 (mn_sink2_p) | +0.11 | 0.48 | 20.34 | 0.260 | 116 | 95 | 252 | 195 | inside |
| ss_hot | 0.250 (VBN) | 90 (mn_sink2_n) | +0.00 | 2.81 | 22.55 | 0.255 | 91 | 90 | 256 | 189 | inside |
| ss_hot | 0.330 | 51 (mn_fb_p) | -0.21 | 7.55 | 27.07 | 0.246 | 51 | 81 | 262 | 177 | inside |
| ss_hot | 0.340 | 45 (mn_fb_p) | -0.24 | 8.37 | 27.85 | 0.245 | 45 | 79 | 263 | 175 | outside: headroom of mn_fb_p, mn_fb_n (45 mV) |
| ff_hot | 0.150 | 102 (mp_source2_n) | +0.03 | 2.44 | 17.39 | 0.366 | 207 | 203 | 493 | 102 | inside |
| ff_hot | 0.162 (VBN) | 101 (mp_source2_p) | +0.00 | 2.94 | 17.86 | 0.365 | 202 | 201 | 494 | 101 | inside |
| ff_hot | 0.300 | 73 (mp_source2_n) | -0.89 | 13.82 | 28.29 | 0.343 | 121 | 179 | 511 | 73 | inside |
| ff_hot | 0.310 | 70 (mp_source2_n) | -1.02 | 15.05 | 29.47 | 0.340 | 113 | 177 | 513 | 70 | outside: gain -1.02 dB |

The window common to the three corners runs from 0.15 V to 0.30 V, and its centre 0.225 V. The feedback device's gm against one half of the load is given below at each window's centre and on VBN, because step 5a sizes the offset loop's correction range from it.

| corner | centre V | gm one device uS | feedback uA | half load kOhm | 1 / half load uS | gm x half load | gm on VBN uS | gm x half load on VBN |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0.300 | 19.45 | 0.57 | 86.30 | 11.59 | 1.679 | 64.93 | 5.604 |
| ss_hot | 0.240 | 36.56 | 2.42 | 88.93 | 11.25 | 3.251 | 40.69 | 3.618 |
| ff_hot | 0.225 | 74.99 | 6.57 | 72.76 | 13.74 | 5.456 | 42.86 | 3.118 |

The raw differential output offset of stage 2 with FBP and FBN on VBN was run over 40 and 300 fixed-seed samples at tt (`benches/stage2/offset.sp`), each sample settled by its own temperature sweep in the same seed and its op held within 1 mV of it. The samples are given below beside the stage-1 offset of the same samples, which equals the stage-1 study's figures of section 6.8.

| samples | seeds | stage 2 mean | sigma | mean - 3 sigma | mean + 3 sigma | stage 1 mean | sigma | mean - 3 sigma | mean + 3 sigma | S2P less S2N sigma uV | largest op gap to its sweep mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 40 | 1 to 40 | -3.86 | 25.01 | -78.9 | +71.2 | +0.73 | 9.69 | -28.3 | +29.8 | 19.8 | 0.008 (seed 25, inp) |
| 300 | 1 to 300 | -0.71 | 25.47 | -77.1 | +75.7 | -1.05 | 11.58 | -35.8 | +33.7 | 19.3 | 0.011 (seed 152, xdut.a) |

The hand calculation below sums each device pair's threshold and current-factor mismatch from the kit's Pelgrom coefficients, carried to the output through the device's gm and the simulated transfer from a folding node and from an output.

| term | W/L x m | sigma VT mV | sigma beta % | gm uS | output mV per mV VT | sigma at OUTP-OUTN mV | share of the power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| input pair | 5/0.5 x 8 | 0.492 | 0.41 | 326.2 | 20.10 | 15.20 | 34.2% |
| folding sinks | 9.6/2 x 10 | 0.281 | 0.11 | 759.8 | 46.82 | 19.05 | 53.7% |
| feedback pair | 3.6/2 x 2 | 1.028 | 0.20 | 54.6 | 3.37 | 4.92 | 3.6% |
| load sources | 8/2 x 4 | 0.275 | 0.12 | 241.5 | 16.66 | 7.15 | 7.6% |
| cascodes | 3.68/0.5 x 8 | 1.017 | 0.43 | 564.7 | 1.70 | 2.49 | 0.9% |
| tail, load loop and reference |  |  |  |  | common | 0 | 0.0% |
| total |  |  |  |  |  | 25.99 |  |
| 3 sigma |  |  |  |  |  | 78.0 |  |

The sampled sigma lies within 4 % of the hand figure over 300 samples, as the table below gives.

| samples | sampled sigma mV | hand sigma mV | sampled over hand | agreement |
| --- | --- | --- | --- | --- |
| 40 | 25.01 | 25.99 | 0.962 | within |
| 300 | 25.47 | 25.99 | 0.980 | within |
EXIT 0


The raw offset is 77 mV at 3 sigma, three times the 25 mV of the `offset` row, so the offset loop of step 5a must divide it by more than three, with its own offset counted. The folding sinks give more than half of it, because they carry 40 uA at a gm/ID of about 19, and the input pair a third. The stage-2 input resistors no longer add to it (finding X1 counted 30 mV sigma from the former input cells).

Every table of this section was made by `.venv/bin/python scripts/study_stage2.py --parts window,offset --markdown --jobs 3` on commit 58908c8.

### 14.10 Chopped transient

The whole path was run in the time domain on the four-arm bridge of architecture section 5.3 (`benches/stage2/tran.sp`, `kotori_cells/design/chopped.py`), because a weak-inversion diode load had compressed the 1 mV test signal by 1.1 to 2.0 dB (finding W1). The drives are square, 1 MHz and 0.5 V in antiphase with 5 ns edges, and an arm imbalance of 0.2 fF gives 1 mV of open-circuit bridge voltage. The transient starts from the settled op, skips 40 whole periods and averages the next 20 at a fixed step of 2 ns. OUTP less OUTN is multiplied by in-phase and quadrature references at 1 MHz, and the magnitude times pi/4 over the 1 mV amplitude is the transient gain. The same deck runs the .ac gain at 1 MHz on the same bridge, and the gap is the transient gain less the .ac gain. A square-wave demodulator, the drive's sign, is printed beside it. The runs are given below at every corner and crossing with the tuning pair off, the largest gain.

| corner | .ac gain dB | tran gain dB | gap dB | square gain | square gap dB | gap within 0.5 dB | op, largest gap to the sweep |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 41.969 | 41.920 | -0.048 | 106.90 | -1.389 | met | Newton, 0.002 mV (inp) |
| ss_hot | 41.491 | 41.455 | -0.035 | 99.28 | -1.554 | met | Newton, 0.002 mV (inp) |
| ss_cold | 42.063 | 42.002 | -0.060 | 107.79 | -1.411 | met | Newton, 0.001 mV (outp) |
| ff_hot | 41.213 | 41.107 | -0.106 | 97.55 | -1.429 | met | Newton, 0.001 mV (inp) |
| ff_cold | 41.964 | 41.894 | -0.071 | 108.53 | -1.253 | met | Newton, 0.001 mV (outp) |
| sf | 41.864 | 41.809 | -0.055 | 105.70 | -1.383 | met | Newton, 0.005 mV (inp) |
| fs | 42.099 | 42.055 | -0.044 | 108.44 | -1.395 | met | Newton, 0.004 mV (inp) |
| ss_cold_1v32 | 42.528 | 42.464 | -0.063 | 113.45 | -1.432 | met | Newton, 0.005 mV (inp) |
| ff_hot_1v08 | 40.728 | 40.641 | -0.088 | 92.57 | -1.399 | met | Newton, 0.000 mV (inp) |
| ss_hot_bcs | 41.039 | 41.014 | -0.025 | 96.13 | -1.382 | met | Newton, 0.007 mV (inp) |
| ss_cold_bcs | 41.660 | 41.605 | -0.055 | 104.89 | -1.245 | met | Newton, 0.008 mV (inp) |
| ff_hot_wcs | 41.394 | 41.201 | -0.193 | 97.38 | -1.625 | met | Newton, 0.001 mV (outp) |
| ff_cold_wcs | 42.306 | 42.225 | -0.081 | 110.82 | -1.414 | met | Newton, 0.001 mV (inp) |

The gap lies within 0.193 dB of zero at every corner and crossing, inside the 0.5 dB of finding W1 and the 1 dB of the `tran_vs_ac` row, so the linear load carries the chopped signal as the small-signal model does. The square-wave demodulated gain lies 1.25 to 1.63 dB under the .ac gain, because it also weighs the odd harmonics by Re H(n f) / n^2 (architecture section 6). That misses the 1 dB of the stretch row `square_vs_ac`, which sign-off judges once the transient bench of step 7 exists, and `signoff/pending` lists it with the best figure. The gap moves by at most 0.003 dB when the averaging is doubled or the step halved at tt, as the table below gives. With 10 periods skipped ff_hot_wcs gave -0.245 dB, because its coupling settles slowly, so 40 are skipped.

| corner | step ns | skipped | averaged | tran gain dB | gap dB | move dB | square gap dB |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2 | 40 | 20 | 41.9202 | -0.0483 | +0.0000 | -1.3889 |
| tt | 2 | 40 | 40 | 41.9176 | -0.0509 | -0.0025 | -1.3922 |
| tt | 1 | 40 | 20 | 41.9201 | -0.0484 | -0.0000 | -1.3929 |
EXIT 0


`tests/test_chopped.py` runs the same deck with an ideal one-pole amplifier (gain 100, pole at 3 MHz) in place of the path, and holds the in-phase and quadrature demodulator to |H(1 MHz)| within 0.01 dB and the square-wave demodulator to (8/pi^2) times the sum of Re H(n f) / n^2 within 0.02 dB. Every table of this section was made by `.venv/bin/python scripts/study_stage2.py --parts tran --markdown --jobs 3` on commit 06ac68b.

### 14.11 Runs and limits

Every figure of sections 14.4 to 14.10 comes from the schematic with ideal wiring, the tuning pair off and FBP and FBN on VBN or on a driven level. The AC coupling and the load loop's compensation are single cap_cmim devices until the `CmimArray` of step 4b, and none of the stage has been laid out or extracted yet (step 4c). The tuning pair at its largest trim, the offset loop and the crossings of the sign-off benches follow in steps 5a, 6 and 8. The study's own bounds are held in CI only at tt and ss_cold by `tests/test_path_op.py`, and the rest of the corners, the loops, the window, the samples and the transient are runs of the study outside CI.
