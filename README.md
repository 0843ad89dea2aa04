# belwood-biquad

belwood-biquad is a fully differential switched-capacitor LDI lowpass biquad on IHP SG13G2. It has a 4 kHz
Butterworth corner at a 128 kHz clock, runs from 1.08 to 1.32 V over -40 to 85 C and draws at most 20 uA. It
band-limits a voice or sensor channel ahead of a 16 kS/s ADC.

Its production test needs no analog instrument. When TEST is raised, the damping capacitor CQb is parked, which
lifts Q to about 4.5, and a dynamic latched comparator on the bandpass output steers plus or minus Vref into the
input branch. The resonator then oscillates near f0, and an on-chip counter returns the length of eight periods
in clock cycles as a code.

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

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with their reasons in signoff/pending.
The design figures of the model (`python3 -m model`) from the drawn ratios are a 2 kHz gain of -0.29 dB, a
4 kHz gain of -3.02 dB, a test-mode frequency of 3657 Hz (35 clock periods) and an expected code of 280.

## Run times

BENCH_TIMES

## Use

| command | what it does |
|---|---|
| `make demo` | runs the filter at tt: the 2 and 4 kHz gains, and the test-mode oscillation with its code |
| `make check` | the test command: pytest, then `signoff run` on each configuration in signoff/ |
| `make counter-bench` | the period counter's self-checking testbench in Icarus |
| `make flow` | the period counter through the stock OpenROAD flow, with slack at the slow and fast corners |
| `python3 -m model` | the model's design figures: gains, f0, Q, design test frequency and expected code |

`signoff` is a tool that this project needs: it judges the benches, the model and the counter against the
specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the list in signoff/pending.

The checks need ngspice 45 with the IHP SG13G2 models and its OSDI devices in $PDK_ROOT, Icarus Verilog 13,
OpenROAD-flow-scripts in $FLOW_HOME, Python 3.11 with numpy, scipy and pytest, and `signoff`. `.ci/run` installs
the Python packages and the system packages that it uses.

## Layout of the project

| folder | contents |
|---|---|
| circuit/ | hand-written SPICE subcircuits, one block a file |
| benches/ | ngspice testbenches, their shared harness, and the generated .ic of the oscillation bench |
| measure/ | DFT, THD, start-up, phase-margin and period measurements used by the benches |
| model/ | the Python model: z-domain biquad and sampled test loop |
| rtl/ | period counter and its co-simulation wrapper |
| flow/ | OpenROAD flow configuration and its timing script |
| signoff/ | the signoff configuration, the copy of the locked limits and the list of open items |
| doc/ | design review and design notes |
| tests/ | pytest tests, the counter's testbench, test inputs (tests/cases) |
