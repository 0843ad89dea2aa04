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

Figures from `signoff run signoff/biquad.toml` in the clean-clone run of `.ci/run` on commit 3d38d27 on
2026-12-25, which ended SIGNOFF PASS for both configurations, with every figure equal to that of the run of
e27026c. The integrators are simulated from their drawn layout (extraction reduced by layout/reduce.py); the
clock generator, bias, comparator and harness are schematics with wire-load estimates, which is why signoff
labels the rows "on the schematic". The counter rows come from the logic simulation and the stock OpenROAD flow.
"Worst" is the figure nearest its limit, at the corner named.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test-mode oscillation frequency against the model's design value, transistors | at least -2, at most 2 | -0.35587 | % | ff_hot | -0.35587 | -1.2434e-14 | met on the schematic |
| counter code minus eight measured periods in clock cycles, transistors | at least -1, at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| gain at 4 kHz minus gain at 2 kHz, extracted integrators, transistors | at least -3.25, at most -2.25 | -2.7382 | dB | ss_cold | -2.7414 | -2.7382 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.51, at most -0.01 | -0.3086 | dB | tt | -0.3086 | -0.3086 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.76, at most 0.24 | -0.3086 | dB | tt | -0.3086 | -0.30716 | met on the schematic |
| gain step, mean and 3 sigma over fixed-seed mismatch samples | at least -3.25, at most -2.25 | -2.7312 | dB | tt, 3sigma of 8 samples | -2.7515 | -2.7312 | met on the schematic |
| sigma of the 4 kHz gain over fixed-seed mismatch samples, reported | at most 0.1 | 0.0046422 | dB | tt, sigma of 8 samples | 0.0046422 | 0.0046422 | met on the schematic (stretch) |
| THD at 2 kHz, 0.5 Vpp differential output, extracted integrators, transistors | at most -55 | -69.873 | dBc | tt | -70.094 | -69.873 | met on the schematic |
| differential output swing at which the THD row is measured | at least 0.5 | 0.54059 | V | tt | 0.54059 | 0.54064 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate from .noise plus kT/C on the schematic | at most 150 | 129.21 | uV | ff_hot | 94.629 | 129.21 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate | at most 90 | 129.21 | uV | ff_hot | 94.629 | 129.21 | missed on the schematic (stretch) |
| whole circuit, from a transient, normal mode | at most 20 | 14.272 | uA | tt | 14.272 | 14.272 | met on the schematic |
| differential loop of each OTA in each phase configuration, with its loads (the ADC load in the hold phase) | at least 60 | 71.136 | deg | ff_hot | 71.136 | 94.783 | met on the schematic |
| common-mode loops of each OTA in each phase configuration | at least 45 | 86.618 | deg | ff_hot | 86.618 | 98.52 | met on the schematic |
| from the supply ramp until every OTA output common mode is within 10 mV of VCM | at most 200 | 53.248 | us | ff_hot | 41.496 | 53.248 | met on the schematic |
| model minus transistors, 4 kHz gain | at least -0.3, at most 0.3 | 0.011086 | dB | tt | 0.011086 | 0.011086 | met on the schematic |
| self-checking bench around the model and reset test in Icarus | at most 0 | 0 | checks | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 6248.2 | ns | tt | 6248.2 | 6248.2 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1244 | ns | tt | 0.1244 | 0.1244 | met |
| routing and antenna violations after the stock flow | at most 0 | 0 | markers | tt | 0 | 0 | met |
| first-stage common-mode loop of each OTA, broken at the load gates, in each phase configuration | at least 45 | 67.625 | deg | ff_hot | 67.625 | 77.002 | met on the schematic |
| time from the decision store's clock to the latch reset or the first change of its data | at least 5 | 19.616 | ns | ff_hot | 19.616 | 22.083 | met on the schematic |
| time from the latch's decision, SETA or SETB at VDD/2, to the rise of the store clock, comparator bench | at least 1 | 4.1652 | ns | ff_hot | 4.1652 | 7.5538 | met on the schematic |
| CMP edges outside the window after a store clock, or more than one in it, comparator bench | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| stored decisions of the wrong sign for inputs of 1 mV and more, comparator bench | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| comparator input offset, mean and 3 sigma over fixed-seed mismatch samples | at least -10, at most 10 | 7.2962 | mV | ff_hot, 3sigma of 20 samples | -5.5758 | 7.2962 | met on the schematic |

The test-mode rows are measured at all three corners: eight periods of 35 clocks at tt and ss_cold (3657.14 Hz
against the model's 3657.14 Hz) and of 36 then seven of 35 clocks at ff_hot (-0.36 %), with code 280, 280 and 281
equal to the counted clocks and no stray CMP edge, the same as in the run of 2f3955b. These runs take the counter's
inputs through the bridge a quarter clock late, so HOLD clears the 8 decisions that the part clears, and use the
smooth timestep guard of the test-mode benches (design notes, simulator settings and period counter). The model
bench gave -3.040 dB at 4 kHz from the non-ideal model with the OTAs characterised at tt, against -3.051 dB from
its own 4 kHz run of the whole circuit. The supply current holds the routed period counter as the kit's standard
cells. The four planted faults (two in circuits, one in the counter, one in the layout) were each caught by their
row. The integrators configuration in the same run ended SIGNOFF PASS: DRC, LVS, extraction and the step row at
every corner.

The design figures of the model (`python3 -m model`) from the drawn ratios are a 2 kHz gain of -0.29 dB, a
4 kHz gain of -3.02 dB, a test-mode frequency of 3657 Hz (35 clock periods) and an expected code of 280, with
the first cmp rise 18 clocks after TEST rises.

## Run times

Wall-clock minutes of each bench in the same CI run (3d38d27), with up to eight runs of the biquad configuration
and three of the integrators configuration sharing the 8 cores, read from the times of its run folder's files,
and the seconds a clock that follow for the whole-circuit benches (each run is one thread, so this is close to
its CPU a clock). Every bench finished within half of its bound.

| bench | clocks | tt | ss_cold | ff_hot | s a clock | bound (minutes) |
|---|---|---|---|---|---|---|
| oscillation | 390 | 31.6 | 33.4 | 31.8 | 4.9 to 5.1 | 90 |
| response | 110 | 9.5 | 9.6 | 8.6 | 4.7 to 5.2 | 40 |
| response, 8 mismatch samples at tt | 110 | 8.5 mean, 9.5 longest | | | 4.6 mean | 40 |
| distortion | 110 | 7.0 | 7.2 | 6.1 | 3.3 to 3.9 | 40 |
| startup | 38 | 2.0 | 2.0 | 1.9 | 3.0 to 3.2 | 30 |
| current, with the routed counter's 2,788 transistors | 37 | 17.2 | | | 28 | 60 |
| model (OTA characterisation and an 80-clock 4 kHz run) | 80 | 4.2 | | | 3.2 | 30 |
| decision (comparator and clock generator) | 39 | 3.8 | 4.2 | 3.5 | | 30 |
| offset, 20 samples a corner | | 0.50 mean, 0.69 longest a sample | | | | 30 |
| flow | | 5.3 | | | | 20 |
| step (integrators configuration, whole extraction) | | 22.1 | 21.1 | 21.1 | | 50 |
| noise, stability, counter | | under 1 | under 1 | under 1 | | 30 |

The whole of `.ci/run` took 42 minutes (2502 s), within the budget of 45: 36 minutes for the rows, set by the
oscillation bench at ss_cold, and 5 for the planted faults after them. The run of e27026c, the same but for
documents, this list and the step bench's bound, took 46 minutes, with six runs outside CI sharing the cores
for its last 6 minutes. The run of 2f3955b, with the former test-mode settings, took 50 minutes.

The CPU probe (`make cpu-probe`) at ss_cold, run side by side with the same probe on b7976a7 on one machine,
took 1,036 Newton iterations and 4.52 s of CPU a test-mode clock on commit 9165ced (test-mode benches as in
e27026c), against 2,101 and 8.69 s on b7976a7 (52 % of the CPU, 49 % of the iterations). At tt and ff_hot the same
settings took 956 and 973 iterations a clock against 1,925 and 1,932, with every decision right. The goal of 40 %
is not reached (design notes, simulator settings). The settings are a timestep guard of windowed sines on
bench-only nodes in place of breakpoints, trtol 14 and a 10 uV voltage tolerance in the test-mode decks, the
default charge tolerance in the harness, one rppd a nulling resistor, and the counter's events a quarter clock
after the CLK edges.

## Use

| command | what it does |
|---|---|
| `make demo` | runs the filter at tt: the 2 and 4 kHz gains, and the test-mode oscillation with its code (the oscillation bench takes about 30 minutes) |
| `make check` | the test command: builds the layout and its reduced extraction, runs pytest, the layout rule script and the p/n wiring comparison, then `signoff run` on each configuration in signoff/, all at once |
| `make counter-bench` | the period counter's self-checking testbench in Icarus |
| `make flow` | the period counter through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make counter-netlist` | after `make flow`, copies the routed counter's standard-cell SPICE netlist (flow/netlist_spice.py) into circuit/period_counter.spice, which the current bench simulates and the flow bench checks |
| `make cpu-probe CORNER=ss_cold` | the oscillation bench's first 40 clocks at one corner, printing Newton iterations, accepted and rejected timepoints and CPU seconds a clock, outside CI (about 4 minutes) |
| `make start-from-rest` | the start-from-rest bench at ss_cold and ff_hot with -10 and +10 mV ahead of the comparator, the four runs at once, outside CI (24 to 26 minutes a run on commit 9165ced) |
| `make layout` | draws both integrators into build/layout with the kit's PCells |
| `make check-layout` | our own measurement of LU.b and the wide-metal spacing rules on the drawn integrators (`make check-ota-layout` on the OTA and CMFB cells) |
| `make check-wiring` | each p net's wiring capacitance against its n twin's in the extraction of both integrators (layout/pn_wiring.py, at most 5 % apart) |
| `make reduced` | extracts both integrators and merges their parallel transistor units for the whole-circuit benches (build/reduced) |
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
| layout/ | the klayout.db script that draws both integrators, the LU.b and wide-metal spacing measurement, and the reduction of their extraction |
| benches/ | ngspice testbenches and their shared harness; block benches and the crossings configuration in benches/blocks |
| measure/ | DFT, THD, start-up, phase-margin, period and decision-store measurements used by the benches |
| model/ | the Python model: z-domain biquad, finite OTA gain, Martin-Sedra settling, slew distortion, kT/C and folded OTA noise, and the sampled test loop |
| rtl/ | period counter and its co-simulation wrapper |
| flow/ | OpenROAD flow configuration, its timing script and the script that types the routed counter out as SPICE |
| signoff/ | the signoff configuration, the copy of the locked limits and the list of open items |
| doc/ | datasheet, design review, design notes, the datasheet's plots with their generator, and the layout picture |
| tests/ | pytest tests, the counter's testbench, test inputs (tests/cases), planted faults (tests/faults) |
