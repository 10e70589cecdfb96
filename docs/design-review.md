# kotori-cells design review table

## 1. Findings of the first review

The design review of the first release plan found fifteen faults, in ordinary operation (O), in limits, errors and mode changes (L) and in the budgets (B). The table below names, for each finding, the test or run that shows its fix and whether that has been shown. A finding is marked shown only where the named test or run is part of `make test`.

| finding | fault | test or run that shows the fix | status |
|---|---|---|---|
| O1 | committed views compared with themselves | `[[rebuilt]]` on `views/` against `build/views/`, fresh-clone build of the Verilog-A model | step 9 |
| O2 | first-stage gain referred to the bridge voltage | `tests/test_stage1.py`: the estimate of v(S1P, S1N) over v(INP, INN) at 1 MHz against the design bench of the stage-1 schematic at tt on the same definitions, within 2 dB (21.48 dB estimated, 20.75 dB simulated, design notes section 5.3) | shown |
| O3 | square demodulator against the .ac gain | demodulator tests against an ideal one-pole amplifier, `gap_db` and `square_gap_db` rows | step 7 |
| O4 | the kit's `.spiceinit` reads `$PDK` | `tests/test_pdk.py`: an sg13_lv_nmos operating point with `PDK=nokit` and an empty HOME gives a drain current | shown |
| O5 | `ng` does not multiply the width | branch-width test for ratios 1 and 4 | step 3 |
| L1 | a blanket pending row hides regressions | `signoff/pending` holds one row for each open item and no `capsense_amp:*` row, and `signoff run` refuses a row under which nothing fails | shown |
| L2 | a refused fault keeps the clean build | fault `build` commands, a legal half finger of the input pair, the ring_spacing edit after the parameter check | steps 3 and 6 |
| L3 | an opened offset loop leaves the filter floating | faulted schematic at tt, open-loop offset recorded | step 5 |
| L4 | no figure with the tuning pair on | ac, noise and op benches at the largest trim setting | step 6 |
| L5 | the pseudo-resistor collapses at ff_hot | the `pseudo_resistor` bench prints `r_gohm` for both polarities at all seven corners on the extracted netlist, the size is chosen from .noise at ff_hot (design notes, section 2), and the estimator adds the cells' noise at tt and at ff_hot from the pseudo-resistor table (`tests/test_gmid.py`, design notes section 5.3) | shown |
| B1 | the transient row needs more bandwidth | lcapy stage poles and the transient rows | steps 7 and 10 |
| B2 | the supply current is spent twice | stage currents printed with `[[goal]]` bounds | step 3 |
| B3 | the offset OTA has no input range at ss_cold | headroom table at the extreme corners | steps 3 to 5 |
| B4 | a thermal-only noise estimate | `scripts/characterise_gmid.py` tabulates the drain noise at 1 MHz from `.noise`, each point within 10 percent of the model's thermal plus flicker density, and `tests/test_stage1.py` holds the estimate to the bench's `.noise` within 25 percent (13.15 against 13.90 nV/rtHz at tt, design notes section 5.3) | shown |
| B5 | release steps too large | per-check timing of one whole run | step 7 |

## 2. Cases of the second review

The second review read the plan and the specification without simulating. Both of its cases held for the plan. Neither part is built yet, so each rule below is carried in the part's open row of `signoff/pending` until the part is built with the test that shows it.

| case | what held | rule for the part | open row |
|---|---|---|---|
| signal polarity | No port section, bench or model comparison defines the sense of the gain. A chain whose stage-2 inputs are joined P to P across an inverting stage would pass every row, because the rows are magnitudes in dB and LVS compares the layout with the same schematic. | Raising INP over INN, or CALP over CALN, raises OUTP over OUTN. S1P is the stage-1 output that rises with INP, and S2P is the stage-2 input that raises OUTP. The ac bench fails when the real part of either gain at 1 MHz is negative, and the Verilog-A model keeps the same sign. | `kotori:bench:ac` |
| labelled but unwired ring | The ring check accepts a label as proof of connection. A closed ring with a VSS label and no strap is clean in DRC, matches in LVS (it has no device and lies in the VSS substrate) and is invisible to extraction. | The ring check traces Metal1, vias and upper metals from each ring to the top cell's VSS or VDD port and ignores labels on the ring itself. A test with a labelled but unwired ring must fail. | `kotori:check:rings` |
