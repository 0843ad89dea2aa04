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

Figures from the `signoff run signoff/biquad.toml` of the clean-clone CI run of commit 10a3cff on 2026-12-24. The
transistor rows come from the schematic (no layout is drawn yet); the counter rows come from the logic
simulation and the stock OpenROAD flow. "Worst" is the figure nearest its limit, at the corner named.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| gain at 4 kHz minus gain at 2 kHz, extracted integrators, transistors | at least -3.25, at most -2.25 | -2.7355 | dB | ss_cold | -2.7366 | -2.7355 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.51, at most -0.01 | -0.30115 | dB | tt | -0.30115 | -0.30115 | met on the schematic |
| passband gain at 2 kHz, whole circuit on transistors | at least -0.76, at most 0.24 | -0.30124 | dB | ff_hot | -0.30124 | -0.3002 | met on the schematic |
| gain step, mean and 3 sigma over fixed-seed mismatch samples | at least -3.25, at most -2.25 | -2.7174 | dB | tt, 3sigma of 8 samples | -2.759 | -2.7174 | met on the schematic |
| sigma of the 4 kHz gain over fixed-seed mismatch samples, reported | at most 0.1 | 0.0093548 | dB | tt, sigma of 8 samples | 0.0093548 | 0.0093548 | met on the schematic (stretch) |
| THD at 2 kHz, 0.5 Vpp differential output, extracted integrators, transistors | at most -55 | -66.722 | dBc | ff_hot | -67.27 | -66.722 | met on the schematic |
| differential output swing at which the THD row is measured | at least 0.5 | 0.54104 | V | ff_hot | 0.54104 | 0.54113 | met on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate from .noise plus kT/C on the schematic | at most 150 | 235.37 | uV | ff_hot | 185.04 | 235.37 | missed on the schematic |
| differential output noise 100 Hz to 4 kHz, estimate | at most 90 | 235.37 | uV | ff_hot | 185.04 | 235.37 | missed on the schematic (stretch) |
| whole circuit, from a transient, normal mode | at most 20 | 10.803 | uA | tt | 10.803 | 10.803 | met on the schematic |
| test-mode oscillation frequency against the model's design value, transistors | at least -2, at most 2 |  | % |  |  |  | not measured |
| counter code minus eight measured periods in clock cycles, transistors | at least -1, at most 1 |  | counts |  |  |  | not measured |
| differential loop of each OTA in each phase configuration, with its loads (the ADC load in the hold phase) | at least 60 | 73.392 | deg | ff_hot | 73.392 | 98.398 | met on the schematic |
| common-mode loops of each OTA in each phase configuration | at least 45 | 96.854 | deg | ff_hot | 96.854 | 106.37 | met on the schematic |
| from the supply ramp until every OTA output common mode is within 10 mV of VCM | at most 200 | 49.369 | us | ff_hot | 41.558 | 49.369 | met on the schematic |
| model minus transistors, 4 kHz gain | at least -0.3, at most 0.3 |  | dB |  |  |  | not measured |
| self-checking bench around the model and reset test in Icarus | at most 0 | 0 | checks | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 6247.7 | ns | tt | 6247.7 | 6247.7 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1378 | ns | tt | 0.1378 | 0.1378 | met |
| routing and antenna violations after the stock flow | at most 0 | 0 | markers | tt | 0 | 0 | met |
| comparator input offset, mean and 3 sigma over fixed-seed mismatch samples | at least -10, at most 10 | 9.0577 | mV | ff_hot, 3sigma of 20 samples | -7.6173 | 9.0577 | met on the schematic |

The row texts are the specification's; where a row names extracted integrators, the figure here is still the
schematic's. The two test-mode rows print "not measured" because ss_cold and ff_hot gave no figure: at tt the same
run gave a frequency error of 0.00 % (35 clocks, 3657 Hz) and a code error of 0 (code 280). Rows that are not met,
and parts that are not built yet, are listed with their reasons in signoff/pending.
The design figures of the model (`python3 -m model`) from the drawn ratios are a 2 kHz gain of -0.29 dB, a
4 kHz gain of -3.02 dB, a test-mode frequency of 3657 Hz (35 clock periods) and an expected code of 280.

## Run times

Wall-clock minutes of each bench at tt in the same CI run, with up to eight runs sharing the 8 cores, read from
the times of its run folder's files:

| bench | minutes at tt |
|---|---|
| oscillation | 67.9 |
| response | 17.2 |
| distortion | 15.5 |
| current | 5.6 |
| startup | 5.2 |
| flow | 3.2 |
| offset, a mismatch sample | about 3 |
| noise | under 1 |
| stability | under 1 |
| counter | under 1 |

The whole of `.ci/run` took 95 minutes, against an aim of 30: the whole-circuit benches run gear
integration with a charge tolerance of 0.01 fC (doc/design_notes.rst), about three times the timepoints of the
trapezoidal rule, and the oscillation bench alone takes 45 to 80 minutes a corner.

## Use

| command | what it does |
|---|---|
| `make demo` | runs the filter at tt: the 2 and 4 kHz gains, and the test-mode oscillation with its code (the oscillation bench takes about an hour) |
| `make check` | the test command: pytest, the layout rule script, then `signoff run` on each configuration in signoff/, all at once |
| `make counter-bench` | the period counter's self-checking testbench in Icarus |
| `make flow` | the period counter through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make start-from-rest` | the oscillation bench at tt with -10, 0 and +10 mV ahead of the comparator, outside CI (about an hour a run) |
| `make layout` | draws both integrators into build/layout with the kit's PCells |
| `make check-layout` | our own measurement of LU.b and the wide-metal spacing rules on the drawn integrators |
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
| layout/ | the klayout.db script that draws both integrators, and the LU.b and wide-metal spacing measurement |
| benches/ | ngspice testbenches and their shared harness; block benches in benches/blocks |
| measure/ | DFT, THD, start-up, phase-margin, period and decision-store measurements used by the benches |
| model/ | the Python model: z-domain biquad and sampled test loop |
| rtl/ | period counter and its co-simulation wrapper |
| flow/ | OpenROAD flow configuration and its timing script |
| signoff/ | the signoff configuration, the copy of the locked limits and the list of open items |
| doc/ | design review, design notes and the layout picture |
| tests/ | pytest tests, the counter's testbench, test inputs (tests/cases), planted faults (tests/faults) |
