# belwood-biquad

belwood-biquad is a fully differential switched-capacitor LDI lowpass biquad on IHP SG13G2. It has a 4 kHz
Butterworth corner at a 128 kHz clock, runs from 1.08 to 1.32 V over -40 to 85 C and draws at most 20 uA. It
band-limits a voice or sensor channel ahead of a 16 kS/s ADC.

Its production test needs no analog instrument. When TEST is raised, the damping capacitor CQb is parked, which
lifts Q to about 4.5, and a dynamic latched comparator on the bandpass output steers plus or minus Vref into the
input branch. The resonator then oscillates near f0, and an on-chip counter returns the length of eight periods
in clock cycles as a code. For the first 8 clocks after TEST rises the counter's HOLD output keeps the
comparator's decision cleared, so the loop always starts from a long input step and never settles into a
two-clock chatter near zero.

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

Figures from `signoff run signoff/biquad.toml` in the clean-clone run of `.ci/run` on commit b31d626 on
2026-12-24. The integrators are simulated from their drawn layout (extraction reduced by layout/reduce.py); the
clock generator, bias, comparator and harness are schematics with wire-load estimates, which is why signoff
labels the rows "on the schematic". The counter rows come from the logic simulation and the stock OpenROAD flow.
"Worst" is the figure nearest its limit, at the corner named.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| test-mode oscillation frequency against the model's design value, transistors | at least -2, at most 2 |  | % |  |  |  | not measured |
| counter code minus eight measured periods in clock cycles, transistors | at least -1, at most 1 |  | counts |  |  |  | not measured |
| gain at 4 kHz minus gain at 2 kHz, extracted integrators, transistors | at least -3.25, at most -2.25 | -2.7382 | dB | ss_cold | -2.7409 | -2.7382 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.51, at most -0.01 | -0.30816 | dB | tt | -0.30816 | -0.30816 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.76, at most 0.24 | -0.30865 | dB | ss_cold | -0.30865 | -0.30453 | met on the schematic |
| gain step, mean and 3 sigma over fixed-seed mismatch samples | at least -3.25, at most -2.25 | -2.7353 | dB | tt, 3sigma of 8 samples | -2.7459 | -2.7353 | met on the schematic |
| sigma of the 4 kHz gain over fixed-seed mismatch samples, reported | at most 0.1 | 0.0044719 | dB | tt, sigma of 8 samples | 0.0044719 | 0.0044719 | met on the schematic (stretch) |
| THD at 2 kHz, 0.5 Vpp differential output, extracted integrators, transistors | at most -55 | -69.475 | dBc | ss_cold | -70.083 | -69.475 | met on the schematic |
| differential output swing at which the THD row is measured | at least 0.5 | 0.54057 | V | ss_cold | 0.54057 | 0.54074 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate from .noise plus kT/C on the schematic | at most 150 | 129.16 | uV | ff_hot | 94.606 | 129.16 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate | at most 90 | 129.16 | uV | ff_hot | 94.606 | 129.16 | missed on the schematic (stretch) |
| whole circuit, from a transient, normal mode | at most 20 | 14.198 | uA | tt | 14.198 | 14.198 | met on the schematic |
| differential loop of each OTA in each phase configuration, with its loads (the ADC load in the hold phase) | at least 60 | 71.121 | deg | ff_hot | 71.121 | 94.767 | met on the schematic |
| common-mode loops of each OTA in each phase configuration | at least 45 | 86.558 | deg | ff_hot | 86.558 | 98.433 | met on the schematic |
| from the supply ramp until every OTA output common mode is within 10 mV of VCM | at most 200 |  | us |  |  |  | not measured |
| model minus transistors, 4 kHz gain | at least -0.3, at most 0.3 |  | dB |  |  |  | not measured |
| self-checking bench around the model and reset test in Icarus | at most 0 | 0 | checks | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 6248.2 | ns | tt | 6248.2 | 6248.2 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1244 | ns | tt | 0.1244 | 0.1244 | met |
| routing and antenna violations after the stock flow | at most 0 | 0 | markers | tt | 0 | 0 | met |
| first-stage common-mode loop of each OTA, broken at the load gates, in each phase configuration | at least 45 | 67.635 | deg | ff_hot | 67.635 | 77.045 | met on the schematic |
| time from the decision store's clock to the latch reset or the first change of its data | at least 5 | 19.655 | ns | ff_hot | 19.655 | 22.151 | met on the schematic |
| CMP edges outside the window after a store clock, or more than one in it, comparator bench | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| stored decisions of the wrong sign for inputs of 1 mV and more, comparator bench | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| comparator input offset, mean and 3 sigma over fixed-seed mismatch samples | at least -10, at most 10 | 7.2962 | mV | ff_hot, 3sigma of 20 samples | -5.5758 | 7.2962 | met on the schematic |

The two test-mode rows print "not measured". At tt the run went through with eight periods of 35 clocks, but the
measurement refused the record for one repeated timepoint; read again with the corrected measurement, the same
waveform gives 3657.14 Hz against the model's 3657.14 Hz (0.00 %), code 280 against 280 counted clocks, and no
stray CMP edge. At ss_cold and ff_hot the run stopped with "timestep too small" at a comparator clock edge. The
start-up row is missed at tt and ff_hot, where the output common modes settle 11 to 15 mV above VCM. All three are
listed in signoff/pending, so the run ended SIGNOFF FAIL only because the period measurement failed on the
repeated timepoint, which is mended since. The integrators configuration in the same run ended SIGNOFF PASS:
DRC, LVS, extraction and the step row (every branch within 0.82 %).

The design figures of the model (`python3 -m model`) from the drawn ratios are a 2 kHz gain of -0.29 dB, a
4 kHz gain of -3.02 dB, a test-mode frequency of 3657 Hz (35 clock periods) and an expected code of 280, with
the first cmp rise 18 clocks after TEST rises.

## Run times

Wall-clock minutes of each bench in the same CI run, with up to eight runs sharing the 8 cores, read from the
times of its run folder's files:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| oscillation | 69.4 | 19.8 (stopped) | 5.7 (stopped) |
| response | 16.0 | 16.3 | 14.8 |
| response, 8 mismatch samples | 12.9 mean, 15.7 longest | | |
| distortion | 11.4 | 12.6 | 9.8 |
| decision | 2.1 | 2.2 | 2.0 |
| current | 1.9 | | |
| startup | 1.8 | 1.8 | 1.7 |
| offset, 20 samples a corner | 0.3 mean a sample | | |
| noise, stability, counter | under 1 | under 1 | under 1 |

The whole of `.ci/run` took about 89 minutes, against a budget of 45, and the two planted faults took 15 of them
after the corners. The oscillation bench runs gear integration with a 0.3 fC charge tolerance, about 10 s of
CPU a clock, because every cheaper setting let the comparator decide wrong (doc/design_notes.rst, simulator
settings); it stops after 100 minutes so that CI ends within 120. The response and distortion benches run gear
integration on the extraction, the current and start-up benches the damped trapezoidal rule at about 3 s a
clock.

## Use

| command | what it does |
|---|---|
| `make demo` | runs the filter at tt: the 2 and 4 kHz gains, and the test-mode oscillation with its code (the oscillation bench takes about an hour) |
| `make check` | the test command: builds the layout and its reduced extraction, runs pytest and the layout rule script, then `signoff run` on each configuration in signoff/, all at once |
| `make counter-bench` | the period counter's self-checking testbench in Icarus |
| `make flow` | the period counter through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make start-from-rest` | the oscillation bench at tt with -10, 0 and +10 mV ahead of the comparator, outside CI (about an hour a run) |
| `make layout` | draws both integrators into build/layout with the kit's PCells |
| `make check-layout` | our own measurement of LU.b and the wide-metal spacing rules on the drawn integrators |
| `make reduced` | extracts both integrators and merges their parallel transistor units for the whole-circuit benches (build/reduced) |
| `make crossings` | each block bench at ss_cold, ff_hot with 1.08 V, ss MOS with bcs passives and ff MOS with wcs passives, through benches/blocks/crossings.toml, outside CI (about an hour) |
| `python3 -m model` | the model's design figures: gains, f0, Q, design test frequency and expected code |

`signoff` is a tool that this project needs: it judges the benches, the model and the counter against the
specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the list in signoff/pending.

The checks need ngspice 45 with the IHP SG13G2 models and its OSDI devices in $PDK_ROOT, KLayout with the kit's
PCells, Icarus Verilog 13,
OpenROAD-flow-scripts in $FLOW_HOME, Python 3.11 with numpy, scipy and pytest, and `signoff`. `.ci/run` installs
the Python packages and the system packages that it uses.

## Layout of the project

| folder | contents |
|---|---|
| circuit/ | SPICE subcircuits, one block a file; hand-written but for the capacitor arrays of int_bp.sp and int_lp.sp, which circuit/arrays.py types out unit by unit |
| layout/ | the klayout.db script that draws both integrators, the LU.b and wide-metal spacing measurement, and the reduction of their extraction |
| benches/ | ngspice testbenches and their shared harness; block benches and the crossings configuration in benches/blocks |
| measure/ | DFT, THD, start-up, phase-margin, period and decision-store measurements used by the benches |
| model/ | the Python model: z-domain biquad and sampled test loop |
| rtl/ | period counter and its co-simulation wrapper |
| flow/ | OpenROAD flow configuration and its timing script |
| signoff/ | the signoff configuration, the copy of the locked limits and the list of open items |
| doc/ | design review, design notes and the layout picture |
| tests/ | pytest tests, the counter's testbench, test inputs (tests/cases), planted faults (tests/faults) |
