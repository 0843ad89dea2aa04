Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was accepted and
the plan was changed for it. A second review of the plan added case S1, and a review of the first transistor
circuit added R14 to R24, and a review of the signed-off circuit and its drawn core added R25 to R39. "Covered
by" names the bench or test that shows the case, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One switched-capacitor CMFB cannot set both stages of a two-stage OTA. The first-stage common mode
       floats between two fixed currents, and a 5 % mismatch moves the second-stage current several times.
     - breaks the circuit
     - Output CMFB on the second-stage NMOS sinks. The first stage has a continuous loop of its own that holds
       the mean of its outputs at the gate voltage of a second-stage replica.
     - stability (cm_pm_deg), startup (both stages' common modes), current
   * - R2
     - Switches sized alone at mid-rail leave the input branch at 1.1 us at ss_cold, so HD3 is near -52 dBc.
     - breaks thd at ss_cold
     - The whole charging path (source, transmission gate, virtual-ground switch) is sized at VCM + 0.15 V at
       ss_cold for R C at most 0.38 us.
     - distortion at ss_cold; benches/blocks/switch_rc.sp (0.051 us at ss_cold). Above mid-rail at ss_cold the
       transmission gate is led by its PMOS, not its NMOS.
   * - R3
     - Both integrators sampling on p1 give z^-2 in the loop, a gain step of -1.75 dB and a test Q near 255.
     - breaks gain_step or dm_phase_margin
     - INT1 samples on p1 and integrates on p2, INT2 samples V1 on p2 and integrates on p1, each at the fall of
       the early phase. Loads are listed per phase.
     - response; the model's difference equations; stability configurations
   * - R4
     - CQ drawn from the output and merged with C1 leaves INT1 undamped.
     - breaks the circuit
     - CQ samples V1 and feeds INT1.
     - response (function rows)
   * - R5
     - With the switches frozen the .ac and .noise benches have no DC operating point, so any margin can print.
     - breaks the phase-margin rows
     - Bench-only DC paths across C2 and C4, and a held reference across the CMFB capacitors. The run fails
       when a common mode is more than 10 mV from VCM.
     - stability (checked with a deliberately offset copy)
   * - R6
     - A nominal code of 256 (fs/32) ignores the comparator delay and the sampled relay.
     - breaks test_frequency
     - Design frequency and expected code come only from the sampled-loop model with the exact decision instant.
     - oscillation; tests/test_model_testloop.py
   * - R7
     - A part that never oscillates, or stops, never returns a code.
     - breaks the test on bad parts
     - done rises with code 1023 on saturation, or when no cmp edge comes within 1023 clocks.
     - counter testbench (stuck and stopped cmp cases)
   * - R8
     - GBW was set at ss_cold, but a weak-inversion pair on a fixed reference is slowest at ff_hot.
     - costs margin
     - GBW at least 0.5 MHz at ff_hot, slew at least 0.05 V/us, first-stage tail at most 0.5 uA.
     - stability (GBW printed), model bench (slew of each OTA in its integrating load; tt in CI)
   * - R9
     - supply_current leaves out the counter, whose flops are clocked in normal mode.
     - the figure is not what the row names
     - The counter clock is gated by test with the kit's clock-gate cell.
     - current bench, which holds the routed counter as the kit's standard cells (circuit/period_counter.spice,
       checked against the flow's fresh netlist by the flow bench)
   * - R10
     - About 1 s of CPU per clock cycle puts CI at 28 to 45 minutes.
     - breaks the CI time aim
     - Response cut to 0.35 + 0.5 ms, oscillation started from the model's limit cycle by .ic.
     - CI time and bench times recorded in the README. The aim is missed: with gear integration, which the
       whole-circuit benches need to run through (doc/design_notes.rst), the clean-clone CI run took 95 minutes
   * - R11
     - OTA2 holding V2 with the 2 pF ADC load is the heaviest feedback case and was left out.
     - costs margin
     - Every configuration is printed under dm_pm_deg, the hold phase with the ADC load included.
     - stability
   * - R12
     - The noise budget was quoted at tt, but ff_hot with bcs capacitors is the worst corner.
     - costs margin
     - Budget at ff_hot.
     - noise (an estimate from .noise on each OTA plus kT/C, at every corner); 129.2 uV at ff_hot in the CI run
       of 1f07663
   * - R13
     - Capacitor area was understated, and C2 and C4 have odd unit counts.
     - costs margin (area)
     - Area restated.
     - integrators configuration (DRC, LVS and the step row of every branch on the drawn arrays); the drawn
       cells take 0.443 and 0.285 mm2, listed in signoff/pending (layout_area)
   * - S1
     - A comparator threshold above about 19 mV keeps the test oscillation from starting from rest (V1 peaks
       near 19 mV after the first input step and then decays). The CI bench then started on the limit cycle,
       where such an offset did no harm.
     - breaks the test on good parts
     - Comparator offset held to 10 mV at 3 sigma at every corner. The model shows a start from rest at
       +-15 mV and none at 20 mV.
     - the project's row comparator_offset (20 mismatch samples at each corner);
       tests/test_model_offset_start.py; ``make start-from-rest`` with +-10 mV inserted (outside CI; at tt on
       the schematic the loop started within 42 clocks at either sign and ran at 35 clocks)
   * - R14
     - The whole-circuit benches took 9.1 s of CPU a clock with gear integration and a 0.01 fC charge
       tolerance, so CI took 95 of its 120 minutes before any layout or fault.
     - breaks CI
     - The current, start-up, response and distortion benches run the damped trapezoidal rule with 1 fF on
       every node (cshunt, a wire-load estimate) and a 1 fC charge tolerance; on the reduced extraction the
       response and distortion benches take 1,030 to 1,100 Newton iterations a clock against 2,740 under gear.
       The test-mode benches run the same rule with breakpoints every 1 ns across the rise of CKC and the
       latch's regeneration, and every 5 ns across the later logic edges, at about 2,000 iterations a clock
       against 4,500 under gear at 0.3 fC, which they needed before because the trapezoidal rule stored
       decisions of the wrong sign (design notes, simulator settings). The comparator's offset and decision
       benches take 18 s and about 60 s a run instead of 175 s and 255 s. The integrators' extraction is reduced
       to one instance for parallel units before the whole-circuit benches simulate it.
     - README bench times and CI time. The 2.5 s a clock is missed and listed in signoff/pending (ci_time) with
       its attempts
   * - R15
     - At ss_cold CMP pulsed low for 17 to 19 ns at almost every decision, because the flop was clocked by the
       CKC edge that also reset the latch.
     - breaks test_code at ss_cold and ff_hot
     - CKC holds the latch for three delay units, and a store pulse CKS from the first to the second unit sets a
       NAND set-reset latch. The latch's data changes only after CKS has ended. The kit flop was dropped,
       because its inner keeper flipped under the simulator's steps. The set-reset latch's outputs carry about
       150 fF each, because with 10 fF the whole-circuit runs on the extraction showed it flip within one step.
     - decision bench (store_margin at least 5 ns and decision_stray_edges of 0, at every corner:
       19.6 to 22.1 ns and 0 on the schematic); oscillation.stray_cmp_edges
   * - R16
     - test_frequency and test_code were not measured at ss_cold and ff_hot.
     - breaks two binding rows
     - The oscillation bench runs at every corner from rest with the new store, and with a timestep guard of
       breakpoints across the logic edges after each CLK edge, without which the run at ss_cold stopped.
     - oscillation at tt, ss_cold and ff_hot (CI run of 1f07663: 0.00, 0.00 and -0.36 %, code equal to the
       counted clocks, no stray CMP edge)
   * - R17
     - Noise was 235 uV at ff_hot against 150.
     - breaks noise
     - Tail at 2 uA, Cc at 6 pF, 2 pF across the outputs, input pair of 72 um2 and loads of 128 um2.
     - noise, with contributions per group and per phase configuration
   * - R18
     - From rest with a threshold near zero the sampled loop locks into a two-clock chatter, so a good part
       returns a code near 16.
     - breaks the test on good parts
     - The counter's hold output keeps the comparator's decision cleared for the first 8 clocks after TEST
       rises.
     - tests/test_model_offset_start.py (thresholds -3 to +3 mV, either held level); the counter's testbench
       (hold falls on the eighth clock); oscillation from rest
   * - R19
     - No margin was shown for the first-stage common-mode loop of each OTA.
     - hides a stability fault
     - The loop is broken at the load gates in every phase configuration.
     - the project's row loadg_phase_margin (stability.loadg_pm_deg, at least 45 deg)
   * - R20
     - Kit instances with m share one mismatch draw, so the mismatch rows misstate capacitor matching.
     - the figures are not what the rows name
     - Each capacitor unit of the integrators is its own instance, typed out by circuit/arrays.py. MOS arrays
       keep m=, because the kit scales their threshold and gain mismatch with m.
     - gain_step_mismatch, gain_4k_spread; tests/test_arrays.py; tests/cases/mismatch_draws.sp
   * - R21
     - The noise levers were budgeted against a GBW estimate, and part of the noise came from above the
       unity-gain frequency.
     - breaks noise as budgeted
     - Contributors are found per device in .noise. The output capacitor cuts the second-stage and
       nulling-resistor share.
     - noise (thermal_GROUP_uvrms), stability (GBW printed)
   * - R22
     - The 1.5 s a clock was measured with the comparator idle.
     - breaks CI
     - The CPU a clock was measured on 40 clocks of the oscillation bench at ss_cold with the store toggling,
       and on 20 clocks of the response bench at tt with the integrators extracted (2.85 s against 2.4 s).
     - README bench times; design notes (simulator settings, drawn integrators)
   * - R23
     - One step figure per integrator misses a unit moved between C2 and C1.
     - the layout row passes a layout that breaks two rows
     - The step bench prints the ratio error of every branch, each driven alone from a settled state. The
       high-impedance nets run between shield tracks, which brought CQa from +13 to +20 % to within 0.82 %.
     - step, in the integrators configuration (every branch within 0.82 % at the three corners, extracted)
   * - R24
     - Started from the model's limit cycle by .ic, the oscillation bench never ran the start that the hold
       exists for, and HOLD was missing from the macro's ports.
     - costs margin
     - The oscillation bench starts from rest, TEST raised from normal mode with the input at VCM; the limit-cycle
       .ic is gone; HOLD is a port of the macro; the model's expected code comes from the same start.
     - oscillation
   * - R25
     - The layout script placed OTA devices by names that no longer exist, so the OTA's interleaving was lost
       without a message (xm3 and xm4 centroids 188 um apart).
     - the drawn OTA is unmatched
     - The OTA core and the CMFB are drawn as cells of their own by explicit placement (layout/ota.py): the
       input pair as a cross-quad of 12 um fingers with end dummies, the loads, second-stage pairs and sense
       pair interleaved with end dummies, a tie ring round each group, one rppd a nulling resistor. Both
       integrators place the same cell. The script stops when a device it expects by name is missing, or when
       a device of the netlist is left undrawn or drawn twice.
     - ota configuration (DRC and LVS of ota_core and cmfb); ``make ota-cells`` on a copy of the netlist with
       xm3 renamed stopped with "xm3: no such device in the netlist"
   * - R26
     - The arrays are concentric rings, not interdigitated, with branch centroids up to 10 um from C2's.
     - matching claimed and not drawn
     - The arrays are drawn from a map written in layout/array.py: a 10 by 11.3 um pitch, C2p and C2n (C4p
       and C4n) checkerboarded, every branch spread over the rows with its n units the mirror of its p units, a
       full dummy ring, and the programmable corner's sites drawn as dummies. The script maps each unit of the
       netlist onto a site, stops when one is left over, and prints each branch's centroid offset from its
       integrating capacitor.
     - layout/array.py's printed offsets (Cin, C1 and C3 0.249 um, CQa and CQb 0.306 um, reserved groups of 8
       0.306 um); tests/test_array_centroids.py; integrator_ratio per branch in the integrators configuration
   * - R27
     - INT1 and INT2 take 0.443 and 0.285 mm2, half of it empty.
     - costs area
     - The integrators are redrawn by explicit placement round the drawn array, OTA and CMFB cells, with the
       programmable corner's unit sites already in the arrays: 0.0804 mm2 (INT1) and 0.0526 mm2 (INT2), 0.133
       mm2 for both against the goal of 0.13. INT2 meets its 0.06 mm2; INT1 misses its 0.07 mm2 after three
       recorded drawings (0.0828, 0.0818 and 0.0804 mm2, design notes).
     - CELL.area_um2 of the integrators configuration (layout of 93c00d2); layout_area in signoff/pending
       for INT1
   * - R28
     - p and n wiring differ by up to 60 %, and logic tracks cross LOADG.
     - costs noise, settling and common-mode rejection
     - Mirrored switch columns, the crossed top plates in pairs between VSS lines, VSS on both sides of the
       virtual grounds and the references, and no logic or phase line over LOADG.
     - ``make check-wiring`` (layout/pn_wiring.py, part of ``make check``) on the extraction of 93c00d2: every
       p/n pair within 3.25 % (tcp and tcn of the test logic), the virtual grounds 386.4 and 386.3 fF in INT1
       and 362.5 fF each in INT2
   * - R29
     - Rails are 0.3 um wide, the VSS trunk doubles as shield and logic return, and the OTA has no guard ring.
     - costs supply noise and latch-up margin
     - 2 um VSS and VDD rings round each integrator, 2 um rails in the switch columns tied to the rings at both
       ends, the test logic's own VSS line to the VSS pin, and the OTA's own tie rings (layout/ota.py).
     - our LU.b check (layout/rules.py) and the hand estimate of about 10 Ohm on the longest supply path in the
       design notes (Drawn integrators)
   * - R30
     - The co-simulated counter ran on an ideal clock a quarter period after CLK and took CMP through an ideal
       flip-flop, so HOLD cleared 7 decisions where the part, counting on CLK, clears 8.
     - the start that the test relies on is not the one simulated
     - The counter takes CLK, CMP, TEST and RSTN through the bridge and CMP through its own synchroniser. The
       bridge delays all four by a quarter clock, because d_cosim cannot step back and met "time reversal" with
       its events near the CLK edges. Delayed together they keep the part's order, so HOLD clears 8 decisions.
       The model runs holds of 7 and 8 (TEST rising in p2 or p1), and the datasheet states both.
     - oscillation (HOLD clears the decisions of clocks 2 to 9, first CMP rise at clock 19 to 20);
       tests/test_model_testloop.py and tests/test_model_offset_start.py at both holds
   * - R31
     - The stability rows are shown on the schematic OTA, not on the drawn one with its internal wiring.
     - a margin row holds for a circuit that is not the drawn one
     - The OTA core and the CMFB are drawn as cells of their own (layout/ota.py), and signoff/ota.toml runs
       the stability bench on their extraction at tt, ss_cold and ff_hot.
     - stability on the extraction in the ota configuration and in the biquad configuration, where ota_core
       and cmfb are leaf blocks with their layout (layout of b18ca4b, the same in 93c00d2): least margins 69.5
       deg differential, 85.1 deg common mode, 65.3 deg first stage, at ff_hot
   * - R32
     - No transistor run showed a good part starting from rest with the comparator's offset budget.
     - the test's yield on good parts rests on the model alone
     - ``make start-from-rest`` runs -10 and +10 mV ahead of the comparator at ss_cold and ff_hot, four runs
       at once, outside CI.
     - rest, commit 9165ced (design notes, oscillation bench): at ss_cold with -10 mV and at ff_hot with -10
       and +10 mV the loop started (first CMP rise at clocks 21, 23 and 17) and returned code 280, the model's
       for the same offset, with eight periods of 35 clocks and no stray CMP edge. At ss_cold with +10 mV the
       run stopped on "timestep too small" at clock 10, and a copy with a 1 fC charge tolerance gave clock 17
       and code 280. With the test-mode benches at 1 fC, on the redrawn integrators (commit 6206168), the run at
       ss_cold with +10 mV ran through with code 280.
   * - R33
     - Lesser items: the 150 fF on the decision store unexplained, no figure for the latch's decision ahead of
       the store clock, the noise estimate's ideal bias unstated, no requirement on VCM or on the ADC's track
       window, and a current average over 25.6 clocks.
     - small
     - The comparator netlist calls the 150 fF a simulator control and gives its cost on silicon. The decision
       bench prints the decision margin, held by the project's row decision_margin (at least 1 ns). The
       datasheet states the ideal bias of the noise estimate and the VCM and track-window requirements. The
       current bench averages clocks 13 to 37.
     - decision (decision margin 5.72, 7.55 and 4.17 ns at tt, ss_cold and ff_hot, 3.64 ns at ff_hot with
       1.08 V, commit f22e2b6, schematic); noise with the bias mirror in place of the ideal source (110.89 against
       110.83 uV at tt, a copy of the bench outside the project); current (14.277 uA at tt)
   * - R34 to R38
     - The programmable corner's CI time, area, warping at 8 kHz, noise at 8 kHz and the start at 2 kHz.
     - costs CI time, area or margin
     - Not built yet.
     - nothing yet
   * - R39
     - CI depended on the machine: on a second machine the oscillation bench ran past its 60-minute bound at
       every corner, at 10.6 s of CPU a test-mode clock.
     - breaks CI on a slower machine
     - A timestep guard without breakpoints (windowed sines on bench-only nodes), trtol 14 and a 10 uV voltage
       tolerance in the test-mode benches, the default charge tolerance, one rppd a nulling resistor and the
       counter's events in a quiet part of the clock. Every bench has a bound of at least twice its time in the
       slowest CI run measured. The 40 % goal is not met.
     - the CPU probe (``make cpu-probe``): 1,036 Newton iterations and 4.52 s of CPU a test-mode clock at
       ss_cold against 2,101 and 8.69 s on b7976a7 side by side (52 %), decisions right at three corners; the
       CI runs of e27026c and 3d38d27 (46 and 42 minutes, every bench within half of its bound in the second);
       ci_time in signoff/pending
