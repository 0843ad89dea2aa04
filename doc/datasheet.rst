belwood-biquad datasheet
========================

belwood-biquad is a fully differential switched-capacitor lowpass biquad on IHP SG13G2. It has a 4 kHz
Butterworth corner at a 128 kHz clock, draws 14.3 uA from 1.2 V and band-limits a voice or sensor channel
ahead of a 16 kS/s ADC, whose sampling capacitor it drives. An off-chip RC removes the images near the clock.

A production test needs only a logic tester. With TEST high the filter becomes an oscillator near its corner
frequency, and the period counter returns the length of eight oscillation periods in clock cycles.

Figures are labelled by their source: the Python model, the schematic (clock generator, bias, comparator and
the whole-circuit harness, with wire-load estimates) or the extracted layout (both integrators, from their drawn
layout, and the OTA core and CMFB in the stability figures). Transistor figures come from the CI run of commit
6206168 (`signoff run signoff/biquad.toml`, clean clone, 2026-12-26) unless another run is named.

Block diagram
-------------

::

                   +----------------- C1 (V2 back into INT1) ------------------+
                   v                                                           |
   INP/INN --> Cin --> [ INT1: OTA, C2, CMFB ] --> V1 --> C3 --> [ INT2: OTA, C4, CMFB ] --> OUTP/OUTN
   VREFP/N (test) ^           ^                     |                                        (to the ADC)
                              +-- CQa + CQb <-------+   (CQb parked in test)
                                                    +--> comparator --> CMP --> period_counter --> CODE, DONE
   CLK --> clkgen (p1, p1e, p2, p2e)     IBIAS --> bias (mirrors, VREFP/VREFN)     VCM --> every block

Both integrators are parasitic-insensitive bottom-plate LDI integrators with early and late phases. INT1
samples on p1 and integrates on p2, and INT2 samples V1 on p2 and integrates on p1. Each OTA is a fully
differential two-stage Miller amplifier with switched-capacitor common-mode feedback.

Pins
----

Analog macro ``biquad``:

========  =========  =========================================================================
Pin       Direction  Function
========  =========  =========================================================================
VDD, VSS  supply     1.08 to 1.32 V
INP, INN  input      differential input, common mode at VCM
OUTP      output     lowpass output, settled in p2, where the ADC samples it
OUTN      output     complement of OUTP
VCM       input      common-mode reference, VDD/2 from the system
IBIAS     input      1 uA reference current, sunk by the macro
CLK       input      128 kHz clock, 50 % duty, high in p1
TEST      input      high selects test mode
HOLD      input      from the period counter, high keeps the comparator's decision cleared
CMP       output     comparator decision, to the period counter
========  =========  =========================================================================

Period counter ``period_counter`` (sg13g2_stdcell, 140 um by 140 um):

===========  =========  ===================================================================
Pin          Direction  Function
===========  =========  ===================================================================
clk          input      CLK
rst_n        input      asynchronous reset, low active
test         input      TEST; low gates the counter's clock off and clears it
cmp          input      CMP of the macro
hold         output     high after test rises until the eighth rise of clk, to HOLD of the macro
code[9:0]    output     clock cycles over eight periods of cmp, 1023 when no oscillation
done         output     code is valid
===========  =========  ===================================================================

Application requirements
------------------------

The system must meet the conditions below, which every whole-circuit bench applies. Other conditions have not
been simulated.

=================  ==================================================  ====================================================
Item               Requirement                                         Reason
=================  ==================================================  ====================================================
VCM source         VDD/2 through at most 100 Ohm, with at least        the switched branches and the ADC reset draw charge
                   100 pF to VSS at the pin                            from VCM at every phase edge, which the 100 pF
                                                                       keeps small and 100 Ohm restores with a time
                                                                       constant of 10 ns
ADC track window   inside p2 of a clock, from 100 ns after CLK falls   OUTP and OUTN are settled only in p2, and INT2
                   to 140 ns before CLK rises, onto at most 2 pF a     integrates in p1, so a track that reaches into the
                   side reset to VCM between samples                   non-overlap gaps or p1 takes a moving output
=================  ==================================================  ====================================================

The track window is that of the bench harness, with 10 ns edges on every eighth clock. P2 rises 62 to 86 ns after
CLK falls and p2e falls 1 to 3 ns after CLK rises (clock generator bench at tt, ss_cold and ff_hot, schematic),
so the window lies inside p2 with at least 14 ns to spare at its start (ss_cold) and about 140 ns at its end.

Transfer function
-----------------

The capacitors are arrays of a 100 fF cap_cmim unit: Cin = C1 = C3 = 9, C2 = C4 = 49, CQa = 2 and CQb = 10
units. With V2 read at the end of p2, the transfer function from the drawn ratios is

.. math::

   H(z) = \frac{V_2}{V_{in}} = \frac{0.033736\, z^{-1}}{1 - 1.721366\, z^{-1} + 0.755102\, z^{-2}}

with a DC gain of Cin/C1 = 0 dB, f0 = 4013.9 Hz and Q = 0.701 (model). The numerator is
(C3/C4)(Cin/C2), and the denominator is 1 - (2 - q - k1 k3) z^-1 + (1 - q) z^-2 with k1 = C1/C2, k3 = C3/C4
and q = (CQa + CQb)/C2.

.. image:: response.png

The lines come from the model (doc/plots.py), with ideal OTAs and with the typical OTA figures at tt
(model/typical.py). The points are the response bench on transistors, with the extracted integrators.

==================  ==============  ==============  ==============  ==============  =============
Figure              Model (ideal)   tt              ss_cold         ff_hot          Limit
==================  ==============  ==============  ==============  ==============  =============
Gain at 2 kHz (dB)  -0.286          -0.278          -0.278          -0.275          -0.76 to 0.24
Gain at 4 kHz (dB)  -3.023          -3.010          -3.010          -3.008
Gain step (dB)      -2.737          -2.733          -2.732          -2.733          -3.25 to -2.25
==================  ==============  ==============  ==============  ==============  =============

The model bench characterises each OTA in its integrating phase at the corner (schematic) and runs the
non-ideal model with those figures against its own 4 kHz run of the whole circuit (extracted integrators). Its
row is held at tt in CI, where it gave -0.028 dB (model -3.040 dB, transistors -3.012 dB on the redrawn
integrators). The runs below are ``signoff sim signoff/biquad.toml model --corner C --samples 0`` on commit
7ce156f, with the former drawing of the integrators, outside CI:

==========================================  =============  =============  =============
Model bench                                 tt             ss_cold        ff_hot
==========================================  =============  =============  =============
OTA DC gain (dB)                            66.5           67.4           66.4
GBW, OTA1 in p2 / OTA2 in p1 (MHz)          0.66 / 0.71    0.85 / 0.96    0.60 / 0.64
Feedback factor, OTA1 / OTA2                0.603 / 0.812  0.604 / 0.814  0.601 / 0.809
Slew, OTA1 / OTA2 (V/us)                    0.43 / 0.48    0.34 / 0.37    0.52 / 0.57
4 kHz gain, model (dB)                      -3.040         -3.038         -3.040
4 kHz gain, transistors (dB)                -3.051         -3.047         -3.052
Model minus transistors (dB, limit 0.3)     0.011          0.008          0.012
==========================================  =============  =============  =============

Over eight fixed-seed mismatch samples at tt the gain step lies between -2.745 and -2.721 dB (mean and 3 sigma),
and the sigma of the 4 kHz gain is 0.007 dB.

Production test
---------------

#. Hold rst_n high, run CLK and keep the inputs at VCM.
#. Raise TEST. CQb is parked, so Q rises to about 4.5, and Cin takes VREFP or VREFN as the comparator steers it.
   The counter holds the comparator's decision cleared until the eighth rise of CLK, so the loop always starts
   from a long input step.
#. Wait for done, which rises after two oscillation periods are let pass and eight more are counted (about 380
   clocks, 3 ms).
#. Read code.

The model gives a design frequency of 3657.1 Hz (35 clocks a period) and an expected code of 280 from the drawn
ratios, with the first rise of cmp 18 clocks after TEST rises. With the OTA figures of the model bench at each
corner and the nominal 30 mV between VREFP and VREFN, its sampled loop gives the same 35 clocks and code 280 at
tt, ss_cold and ff_hot. The specification holds the frequency within 2 %
of the design value, which puts a good part's code between 275 and 285. Code 1023 means that the part did not
oscillate or that an edge of cmp was missing for 1023 clocks.

HOLD falls at the eighth rise of CLK after TEST rises. The counter's clock gate passes TEST only while CLK is
low, so the number of decisions cleared depends on the phase in which TEST rises:

=========================  =================  =============
TEST rises                 Decisions cleared  Code (model)
=========================  =================  =============
with CLK high (p1)         8                  280
with CLK low (p2)          7                  280
=========================  =================  =============

The codes are from the model (``python3 -m model --test-phase 1`` and ``2``, drawn ratios, at 8e3ee5c). Both
starts give the same decisions in the model, because V1 is still about 25 mV below zero when the hold ends, so the
next decisions are low either way. The design frequency and the expected code are taken with 8 held decisions,
as the oscillation bench raises TEST 100 ns after CLK rises.

The oscillation bench below runs the whole circuit (extracted integrators, schematic blocks) with the period
counter in d_cosim, from TEST rising to done, in the CI run of 6206168. The bench takes the counter's CLK, CMP,
TEST and RSTN through the bridge a quarter clock late, which keeps the part's order, so HOLD clears 8 decisions
as on the part.

=========================  =============  =============  =============
Test mode, transistors     tt             ss_cold        ff_hot
=========================  =============  =============  =============
Expected code (model)      280            280            280
Code returned              280            280            280
Periods (clocks)           8 x 35         8 x 35         8 x 35
Frequency error (%)        0.00           0.00           0.00
=========================  =============  =============  =============

Characteristics
---------------

At tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case passives) and ff_hot (ff, 1.32 V, 85 C, best-case
passives). The comparator offset is the bound of mean plus or minus 3 sigma farthest from zero over 20
fixed-seed mismatch samples a corner. The noise is an estimate: ngspice has no periodic noise analysis, so each OTA runs through .noise in
each phase configuration, and the model folds it and adds the kT/C of every switched branch (schematic). The
noise bench feeds each OTA its 0.25 uA from an ideal, noiseless current source, so the noise of the bias block's
mirrors is not in the figure. With the bias block in place of that source, on a copy of the noise bench at tt
and ff_hot, the mirrors' devices added less than 0.01 uV, because a bias current moves both halves of the OTA
alike and the differential output rejects it. Mismatch, which .noise does not hold, turns part of it into
differential noise, and that part is not estimated.

======================================================  ========  ========  ========  ===========  ==========
Figure                                                  tt        ss_cold   ff_hot    Limit        Source
======================================================  ========  ========  ========  ===========  ==========
Supply current, whole circuit (uA)                      15.02                         20           schematic
THD at 2 kHz, 0.54 Vpp differential, upper bound (dBc)  -69.90    -70.22    -69.76    -55          extracted
Output noise, 100 Hz to 4 kHz (uVrms)                   110.7     94.5      129.1     150          estimate
Differential phase margin, least (deg)                  79.6      89.5      69.5      60           extracted
Common-mode phase margin, least (deg)                   90.1      94.2      85.1      45           extracted
First-stage common-mode loop margin (deg)               68.3      71.3      65.3      45           extracted
Start-up from the start of a 20 us supply ramp (us)     49.3      45.4      49.3      200          schematic
Comparator offset, mean and 3 sigma (mV)                5.9       5.4       7.3       10           schematic
======================================================  ========  ========  ========  ===========  ==========

The supply current holds the bias reference's 1 uA and the routed period counter as the kit's standard cells,
whose clock is gated off in normal mode. The phase margins are the least over every phase configuration (OTA1 in
p2, OTA2 in p1, OTA2 in p2 holding V2 into the ADC's 2 pF, OTA1 holding V1), on the extraction of the drawn
OTA core and CMFB. The distortion bench reads 64 clocks from 0.35 ms, while the filter's start transient from
the tone's onset is still in the record, so these THD figures are upper bounds set by that transient and not by
the circuit's distortion. The start-up bench ramps VDD from 0 over 20 us and counts from 1 % of VDD. The
start-up time depends on the supply ramp, and a faster ramp can take longer than these figures.

The noise estimate at tt splits into kT/C of the switched branches, OTA thermal noise and flicker noise as in the
model's spectrum below (typical OTA figures of the noise bench at tt). The budget for the 150 uV limit is about
95 uV of OTA thermal noise, 80 uV of kT/C and 60 uV of flicker noise.

.. image:: noise.png

Area
----

The two integrators are drawn with their OTAs, CMFBs, switches and capacitor arrays: 0.0804 mm2 for INT1
(int_bp, 258.3 by 311.3 um) and 0.0526 mm2 for INT2 (int_lp, 199.4 by 263.9 um), drawn layout of commit
93c00d2 (integrators configuration, DRC and LVS passed). INT1 misses its area goal of 0.07 mm2 and INT2 meets
its 0.06 mm2.

Each integrator is mirror-symmetric about its vertical axis. The capacitor array sits in the middle, the
switches of its p and n branches in a column on either side, and the OTA core and its CMFB below it, on the side
of the virtual grounds. The arrays place 100 fF units on a 10 by 11.3 um pitch inside a ring of dummy units, with
C2p and C2n (C4p and C4n) checkerboarded and each branch's n units the mirror image of its p units. Every branch
is common centroid with its integrating capacitor: the layout script prints the offsets of the centroids, 0.25 um
for Cin, C1 and C3 and 0.31 um for CQa and CQb. The arrays already hold the sites of the programmable corner's
added units, drawn as dummies (25 a side in INT1, 8 in INT2).

The OTA core (172 by 69.6 um) is one cell placed in both integrators. Its input pair is a cross-quad with end
dummies, its loads and second-stage pairs are interleaved, each group has its own tie ring, and its 6 pF Miller
capacitors lie over its transistors. The p and n wiring of every net pair of the extraction is within 3.3 % (our
comparison, layout/pn_wiring.py). The clock generator, bias and comparator are not drawn yet. The routed period
counter takes a 140 um by 140 um die.

.. image:: integrators_layout.png
