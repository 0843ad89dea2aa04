# belwood-biquad

belwood-biquad is a fully differential switched-capacitor LDI lowpass biquad on IHP SG13G2. It has a 4 kHz
Butterworth corner at a 128 kHz clock, runs from 1.08 to 1.32 V over -40 to 85 C and draws at most 20 uA. It
band-limits a voice or sensor channel ahead of a 16 kS/s ADC.

Its production test needs no analog instrument. When TEST is raised, the damping capacitor CQb is parked, which
lifts Q to about 4.5, and a dynamic latched comparator on the bandpass output steers plus or minus Vref into the
input branch. The resonator then oscillates near f0, and an on-chip counter returns the length of eight periods
in clock cycles as a code. Until the eighth rise of CLK after TEST rises the counter's HOLD output keeps the
comparator's decision cleared (8 decisions, or 7 when TEST rises with CLK low), so the loop always starts from a
long input step and never settles into a two-clock chatter near zero.

```
                 +----------------- C1 (V2 back into INT1) ------------------+
                 v                                                           |
 INP/INN --> Cin --> [ INT1: OTA, C2, CMFB ] --> V1 --> C3 --> [ INT2: OTA, C4, CMFB ] --> OUTP/OUTN
 VREFP/N (test) ^           ^                     |                                        (to the ADC)
                            +-- CQa + CQb <-------+   (CQb parked in test)
                                                  +--> comparator --> CMP --> period_counter --> code, done
 CLK --> clkgen (p1, p1e, p2, p2e)     IBIAS --> bias (mirrors, VREFP/VREFN)     VCM --> every block
```

Both integrators are parasitic-insensitive bottom-plate LDI integrators with early and late phases. INT1 samples
on p1 and integrates on p2, and INT2 samples V1 on p2 and integrates on p1, each at the fall of the early phase.
Capacitor ratios (unit 100 fF) are Cin = C1 = C3 = 9, C2 = C4 = 49 and CQ = 2 + 10, fitted in the z-domain model
to the Butterworth gains at 2 and 4 kHz.

## Results

Figures from `signoff run signoff/biquad.toml` in the clean-clone run of `.ci/run` on commit 6206168 on
2026-12-26, which ended SIGNOFF PASS for all three configurations (biquad, integrators, ota). The integrators are
simulated from their drawn layout (extraction reduced by layout/reduce.py) and the stability rows from the
drawn OTA core and CMFB; the clock generator, bias, comparator and harness are schematics with wire-load
estimates, which is why signoff labels those rows "on the schematic". The noise estimate runs on the schematic
OTA. The counter rows come from the logic simulation and the stock OpenROAD flow. "Worst" is the figure
nearest its limit, at the corner named.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test-mode oscillation frequency against the model's design value, transistors | at least -2, at most 2 | -1.2434e-14 | % | tt | -1.2434e-14 | -1.2434e-14 | met on the schematic |
| counter code minus eight measured periods in clock cycles, transistors | at least -1, at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| gain at 4 kHz minus gain at 2 kHz, extracted integrators, transistors | at least -3.25, at most -2.25 | -2.7318 | dB | ss_cold | -2.7327 | -2.7318 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.51, at most -0.01 | -0.27758 | dB | tt | -0.27758 | -0.27758 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.76, at most 0.24 | -0.27821 | dB | ss_cold | -0.27821 | -0.27509 | met on the schematic |
| gain step, mean and 3 sigma over fixed-seed mismatch samples | at least -3.25, at most -2.25 | -2.7205 | dB | tt, 3sigma of 8 samples | -2.7452 | -2.7205 | met on the schematic |
| sigma of the 4 kHz gain over fixed-seed mismatch samples, reported | at most 0.1 | 0.0065551 | dB | tt, sigma of 8 samples | 0.0065551 | 0.0065551 | met on the schematic (stretch) |
| THD at 2 kHz, 0.5 Vpp differential output, extracted integrators, transistors | at most -55 | -69.758 | dBc | ff_hot | -70.217 | -69.758 | met on the schematic |
| differential output swing at which the THD row is measured | at least 0.5 | 0.54247 | V | ss_cold | 0.54247 | 0.54266 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate from .noise plus kT/C on the schematic | at most 150 | 129.09 | uV | ff_hot | 94.547 | 129.09 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate | at most 90 | 129.09 | uV | ff_hot | 94.547 | 129.09 | missed on the schematic (stretch) |
| whole circuit, from a transient, normal mode | at most 20 | 15.02 | uA | tt | 15.02 | 15.02 | met on the schematic |
| differential loop of each OTA in each phase configuration, with its loads (the ADC load in the hold phase) | at least 60 | 69.534 | deg | ff_hot | 69.534 | 92.343 | met |
| common-mode loops of each OTA in each phase configuration | at least 45 | 85.133 | deg | ff_hot | 85.133 | 95.857 | met |
| from the supply ramp until every OTA output common mode is within 10 mV of VCM | at most 200 | 49.342 | us | ff_hot | 45.449 | 49.342 | met on the schematic |
| model minus transistors, 4 kHz gain | at least -0.3, at most 0.3 | -0.028043 | dB | tt | -0.028043 | -0.028043 | met on the schematic |
| self-checking bench around the model and reset test in Icarus | at most 0 | 0 | checks | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 6248.2 | ns | tt | 6248.2 | 6248.2 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1244 | ns | tt | 0.1244 | 0.1244 | met |
| routing and antenna violations after the stock flow | at most 0 | 0 | markers | tt | 0 | 0 | met |
| first-stage common-mode loop of each OTA, broken at the load gates, in each phase configuration | at least 45 | 65.266 | deg | ff_hot | 65.266 | 74.66 | met |
| time from the decision store's clock to the latch reset or the first change of its data | at least 5 | 19.616 | ns | ff_hot | 19.616 | 22.083 | met on the schematic |
| time from the latch's decision, SETA or SETB at VDD/2, to the rise of the store clock, comparator bench | at least 1 | 4.1652 | ns | ff_hot | 4.1652 | 7.5538 | met on the schematic |
| CMP edges outside the window after a store clock, or more than one in it, comparator bench | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| stored decisions of the wrong sign for inputs of 1 mV and more, comparator bench | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| comparator input offset, mean and 3 sigma over fixed-seed mismatch samples | at least -10, at most 10 | 7.2962 | mV | ff_hot, 3sigma of 20 samples | -5.5758 | 7.2962 | met on the schematic |

The distortion bench reads 64 clocks from 0.35 ms, while the filter's start transient from the tone's onset is
still in the record, so these THD figures are upper bounds set by that transient and not by the circuit's
distortion.

The test-mode rows are measured at all three corners: eight periods of 35 clocks and code 280 at tt, ss_cold and
ff_hot (3657.14 Hz against the model's 3657.14 Hz), with no stray CMP edge. The model bench gave -3.040 dB at
4 kHz from the non-ideal model with the OTAs characterised at tt, against -3.012 dB from its own 4 kHz run of the
whole circuit. The supply current (15.02 uA, against 14.27 uA on the former drawing in the run of 3d38d27) holds
the routed period counter as the kit's standard cells; the cause of the 0.75 uA rise is not traced. The four
planted faults (two in circuits, one in the counter, one in the layout) were each caught by their row.

The same run judged the drawn cells on their own. The integrators configuration passed DRC, LVS and extraction
of both integrators, with int_bp at 80,409 um2 and int_lp at 52,639 um2, and the step row at every corner:

| branch | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin | +0.215 % | +0.196 % | +0.236 % |
| C1 | +0.027 % | +0.024 % | +0.029 % |
| CQa | +0.603 % | +0.543 % | +0.608 % |
| CQb | -0.046 % | -0.038 % | -0.042 % |
| C3 | -0.036 % | -0.030 % | -0.037 % |

The ota configuration passed DRC, LVS and extraction of ota_core (11,971 um2) and cmfb (2,212 um2) and the
stability rows on their extraction: least margins 69.5 deg differential, 85.1 deg common mode and 65.3 deg for
the first stage, all at ff_hot.

The design figures of the model (`python3 -m model`) from the drawn ratios are a 2 kHz gain of -0.29 dB, a
4 kHz gain of -3.02 dB, a test-mode frequency of 3657 Hz (35 clock periods) and an expected code of 280, with
the first cmp rise 18 clocks after TEST rises.

## Run times

Wall-clock minutes of each bench in the same CI run (6206168), with the runs of the biquad, integrators and ota
configurations sharing the 8 cores and one start-from-rest run outside CI beside them, read from the times of
each run folder's files, and the seconds a clock that follow for the whole-circuit benches (each run is one
thread, so this is close to its CPU a clock).

| bench | clocks | tt | ss_cold | ff_hot | s a clock | bound (minutes) |
|---|---|---|---|---|---|---|
| oscillation | 390 | 43.0 | 44.5 | 41.5 | 6.4 to 6.8 | 90 |
| response | 110 | 9.6 | 9.5 | 8.7 | 4.7 to 5.2 | 40 |
| response, 8 mismatch samples at tt | 110 | 10.0 mean, 13.1 longest | | | 5.4 mean | 40 |
| distortion | 110 | 9.4 | 8.6 | 9.0 | 4.7 to 5.1 | 40 |
| startup | 38 | 2.7 | 2.7 | 2.7 | 4.3 | 30 |
| current, with the routed counter's 2,788 transistors | 37 | 21.4 | | | 35 | 60 |
| model (OTA characterisation and an 80-clock 4 kHz run) | 80 | 5.5 | | | 4.1 | 30 |
| decision (comparator and clock generator) | 39 | 4.5 | 4.8 | 4.3 | | 30 |
| offset, 20 samples a corner | | 0.60 mean, 0.70 longest a sample | | | | 30 |
| flow | | 8.0 | | | | 20 |
| step (integrators configuration, whole extraction) | | 27.9 | 26.0 | 25.4 | | 60 |
| noise, stability (both configurations), counter | | under 1 | under 1 | under 1 | | 30 |

The whole of `.ci/run` took 51 minutes (3053 s), over the budget of 45. The oscillation bench finished within
half of its bound, at 44.5 minutes at ss_cold. The step bench took 27.9 minutes at tt against half of its
former bound of 50, so its bound is now 60, twice its longest time. A second clean-clone run on 7705ba1 (that
bound, the same code) ended SIGNOFF PASS for all three configurations in 41 minutes (2471 s) with nothing else on
the cores, every figure equal to the table above: oscillation 34.8, 36.2 and 33.7 minutes, step 21.3, 21.6 and
20.6, current 17.8, every bench within half of its bound.

The test-mode benches now run at a charge tolerance of 1 fC, because on the redrawn integrators the oscillation
bench stopped at ff_hot on "timestep too small" at 10 fC (design notes, simulator settings). The CPU probe
(`make cpu-probe`) at ss_cold, run side by side with the same probe on 8befda5 (the last commit with the former
drawing) on one machine, took 1,312 Newton iterations and 3.93 s of CPU a test-mode clock on commit 6206168,
against 1,036 and 3.29 s on 8befda5: 27 % more iterations and 19 % more CPU. At 10 fC the redrawn integrators
took 1,088 iterations and 3.98 s against 1,036 and 3.89 s (+5 % and +2 %, commit 93c00d2). Against b7976a7
(2,101 iterations and 8.69 s in the side-by-side run of 9165ced) the goal of 40 % of the CPU is not reached.

## Use

| command | what it does |
|---|---|
| `make demo` | runs the filter at tt: the 2 and 4 kHz gains, and the test-mode oscillation with its code (the oscillation bench takes about 40 minutes) |
| `make check` | the test command: builds the layout and its reduced extraction, runs pytest, the layout rule script and the p/n wiring comparison, then `signoff run` on each configuration in signoff/, all at once |
| `make counter-bench` | the period counter's self-checking testbench in Icarus |
| `make flow` | the period counter through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make counter-netlist` | after `make flow`, copies the routed counter's standard-cell SPICE netlist (flow/netlist_spice.py) into circuit/period_counter.spice, which the current bench simulates and the flow bench checks |
| `make cpu-probe CORNER=ss_cold` | the oscillation bench's first 40 clocks at one corner, printing Newton iterations, accepted and rejected timepoints and CPU seconds a clock, outside CI (about 4 minutes) |
| `make start-from-rest` | the start-from-rest bench at ss_cold and ff_hot with -10 and +10 mV ahead of the comparator, the four runs at once, outside CI (24 to 26 minutes a run on commit 9165ced at 10 fC; 45 minutes for the ss_cold +10 mV run at 1 fC on 6206168 beside a CI run) |
| `make layout` | draws the OTA core and CMFB (layout/ota.py), the capacitor arrays (layout/array.py, which prints each branch's centroid offset) and both integrators round them (layout/integrators.py) into build/layout with the kit's PCells |
| `make check-layout` | our own measurement of LU.b and the wide-metal spacing rules on the drawn integrators (`make check-ota-layout` on the OTA and CMFB cells) |
| `make check-wiring` | each p net's wiring capacitance against its n twin's in the extraction of both integrators (layout/pn_wiring.py, at most 5 % apart) |
| `make reduced` | extracts both integrators, merges their parallel transistor units and drops their shorted dummies for the whole-circuit benches (build/reduced) |
| `make crossings` | each block bench at ss_cold, ff_hot with 1.08 V, ss MOS with bcs passives and ff MOS with wcs passives, through benches/blocks/crossings.toml, outside CI (about an hour) |
| `python3 -m model` | the model's design figures: gains, f0, Q, design test frequency and expected code |
| `make model-records` | the model's records too long for CI, into build/model: the response from 10 Hz to fs/2, THD against output swing and the noise spectrum, each a table and a plot (needs matplotlib) |
| `python3 doc/plots.py` | the datasheet's response and noise plots (needs matplotlib) |

`signoff` is a tool that this project needs: it judges the benches, the model and the counter against the
specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the list in signoff/pending.

The checks need ngspice 45 with the IHP SG13G2 models and its OSDI devices in $PDK_ROOT, KLayout with the kit's
PCells, Icarus Verilog 13,
OpenROAD-flow-scripts in $FLOW_HOME, Python 3.11 with numpy, scipy and pytest (matplotlib for the plots, which CI does not draw), and `signoff`. `.ci/run` installs
the Python packages and the system packages that it uses.

## Layout of the project

| folder | contents |
|---|---|
| circuit/ | SPICE subcircuits, one block a file; hand-written but for the capacitor arrays of int_bp.sp and int_lp.sp, which circuit/arrays.py types out unit by unit, and period_counter.spice, which flow/netlist_spice.py types out of the flow's final netlist |
| layout/ | the KLayout scripts that draw the OTA core and CMFB, the capacitor arrays and both integrators by explicit placement, the LU.b and wide-metal spacing measurement, the p/n wiring comparison and the reduction of their extraction |
| benches/ | ngspice testbenches and their shared harness; block benches and the crossings configuration in benches/blocks |
| measure/ | DFT, THD, start-up, phase-margin, period and decision-store measurements used by the benches |
| model/ | the Python model: z-domain biquad, finite OTA gain, Martin-Sedra settling, slew distortion, kT/C and folded OTA noise, and the sampled test loop |
| rtl/ | period counter and its co-simulation wrapper |
| flow/ | OpenROAD flow configuration, its timing script and the script that types the routed counter out as SPICE |
| signoff/ | the signoff configurations (biquad, integrators, ota), the copies of the locked limits and the list of open items |
| doc/ | datasheet, design review, design notes, the datasheet's plots with their generator, and the layout picture |
| tests/ | pytest tests, the counter's testbench, test inputs (tests/cases), planted faults (tests/faults) |
