Design notes
============

Each design failure met while building the biquad, with its cause and the fix taken.

Capacitor ratios
----------------

- The starting table (Cin = C1 = C3 = 10, C2 = C4 = 51, CQ = 2 + 12 units) gave -0.43 dB at 2 kHz and a gain
  step of -2.49 dB in the model, against -0.26 dB and -2.75 dB for a Butterworth response. The cause is the
  damping branch. CQ samples V1 while INT1 holds it in p1, so the damping term carries a delay of one period and
  the response is not the one that q = CQ/C2 alone suggests. The ratios were fitted in the z-domain model to the
  Butterworth gains at 2 and 4 kHz. With Cin = C1 = C3 = 9, C2 = C4 = 49 and CQ = 2 + 10 units the model gives
  -0.29 dB, -3.02 dB and a step of -2.74 dB, and 3657 Hz (35 clocks) in test mode.

OTA and CMFB
------------

- The first OTA reached 58.8 dB of DC gain, because an lv NMOS in weak inversion has a gm/gds of only about 30 at
  L = 1.5 um. The bias family was lengthened to L = 4 um, the input pair to 3 um and the second-stage PMOS to
  2 um, which gave 66 dB.
- The tail current rises with the input common mode, and with a plain diode as the first-stage load that reached
  the output with a gain of +2. C2's DC path ties the input common mode to the output common mode, so the .op
  latched with every output at VSS and the common-mode loop at CMO started at 180 degrees. The tail is now
  stacked, and the first-stage loop returns three quarters of its sense current into the load gate, so the loop
  gain is seven times that of a diode.
- OTA2 holding V2 into the 2 pF ADC load had 63.5 degrees at ff_hot with a 60 kOhm nulling resistor. The
  resistor was raised to about 104 kOhm, which moves the zero near the output pole and gives 73 degrees.
- The bench-only 10 GOhm paths across the CMFB capacitors held the sense capacitors at 0 V rather than at
  VCM - VBN, and the 6 pA of sink-gate leakage moved the output common mode by 19 mV. The stability bench holds
  VCM - VBN there through 100 MOhm instead.

Switches, clock generator, bias and comparator
----------------------------------------------

- A minimum-length NMOS switch measured 238 kOhm at ss_cold with 0.54 V of gate drive, against 18 kOhm at
  L = 0.3 um, a reverse short-channel effect. Every NMOS switch uses L = 0.3 um. With that, the worst branch path
  at VCM + 0.15 V has an R C of 0.051 us at ss_cold, well inside 0.38 us. Note that above mid-rail at ss_cold the
  transmission gate is led by its PMOS, because the NMOS is off there.
- Plain 1 um / 4 um mirror units in weak inversion lost about 12 % a mirror to DIBL between the diode's 0.27 V
  and the outputs' 0.55 V, which gave 0.60 uA on the OTA outputs, a Vref of 34.4 mV and 12 nA into VCM.
  Self-cascode units brought these to within 2 %, 30.3 mV and 1.3 nA.
- The first comparator (input pair 4 um / 2 um, latch 2 um / 0.5 um) had an offset sigma of 2.67 mV, 8.4 mV at
  3 sigma. Latch pairs at W/L = 1 made it worse. The input pair is now 8 um / 2 um in two fingers, with a
  4 um / 1 um latch, for 1.99 mV at tt.
- The offset bench first ramped each input by half the span, so the differential ramp was twice the assumed one
  and the offset read half its value. Each side now ramps by a quarter of the span.
- A comparator clock held high through p2 left the decided latch's 200 fF of input capacitance on V1 while INT1
  integrates. CKC is now a pulse of about 10 ns in the non-overlap gap after P1, so V1 is read while it is held.

Whole-circuit benches
---------------------

- The operating point of the whole circuit failed, or settled on the OTA's second DC state with the outputs near
  a rail, because the virtual grounds reach VCM only through open switches. The benches give the virtual grounds
  and the OTA outputs to the .op at VCM with .ic, so the transient starts from the intended state.
- The comparator's first SR latch sat at its metastable point after the .op and drew 51 uA of crowbar current
  in the NOR gates. The decision flop that replaced it is cleared while TEST is low.
- The ADC load was first switched by ideal voltage-controlled switches, and half of the mismatch samples of the
  response bench stopped with a too small timestep on VCM when a switch toggled. The bench switches the ADC
  capacitors with transmission gates of the project's own size instead.
- Any XSPICE instance makes ngspice lower trtol from 7 to 1, which tripled the timepoints of the oscillation bench
  with the counter in d_cosim. The bench sets xtrtol to 7, the value that every other bench runs at.
- At ss_cold the transients stopped with "timestep too small" on VCM. Replacing the 0.5 um wide rppd pair of
  the test reference, whose midpoint is VCM, by ideal resistors removed the stop, so the pair is now 1 um wide
  with the same resistance. The whole-circuit benches also put a 1 TOhm shunt on every node, far below the
  leakage of a switch. Gear integration with the default charge tolerance was tried and stopped earlier at
  ss_cold than the trapezoidal rule (see the oscillation bench notes below for the charge tolerance).
- In the whole circuit the comparator's SR latch changed state at decisions that should have kept it, which
  gave periods of one to eight clocks where the loop itself ran at 35. Both latch outputs dip together at the
  start of a decision, and with the kick of the input pair on V1 (about 140 mV of common mode) the dip could
  set and reset the latch at once. The SR latch was replaced by a kit D flip-flop that takes the decision when
  CKC falls, after regeneration, and is cleared while TEST is low. That also gives CMP a defined low level in
  normal mode, where the SR latch had been left metastable by the .op.
  Those runs used the simulator's default charge tolerance, which later proved to step over the decision
  flop (see the oscillation bench notes), so part of what was seen may have been the simulator's.
- The period measurement first counted every crossing of CMP. It now reads CMP once a clock, just before CLK
  rises, where CMP holds the decision, so a glitch inside a decision window is not taken for an edge.
- d_cosim stopped with "time reversal" when ngspice stepped back after a rejected timepoint, which happened at
  the CLK edges. The counter was then clocked a quarter period after CLK, in a quiet part of p1, and took CMP on
  that clock through an XSPICE flip-flop. That changed the start hold, and the counter now runs on CLK again
  (see the period counter notes).
- With gear integration and reltol = 1e-4 the response bench needed about 8 s of CPU a clock cycle. The default
  trapezoidal integration and tolerances take about 1.3 s, and the gains agree with the model within 0.02 dB.
- Every whole-circuit bench drives VCM from VDD/2 through 100 Ohm with 100 pF, and tracks the ADC load from
  100 ns after CLK falls to 140 ns before it rises, but the datasheet gave neither as a requirement on the
  system. Both now stand in its application requirements. P2 rises up to 86 ns after CLK falls (ss_cold), so
  the window's start has 14 ns to spare.

Noise
-----

- The first noise estimate missed the 150 uV limit at every corner (235 uV at ff_hot). Found per source in
  .noise, the first stage gives about kT/Cc, while the second stage and the nulling resistor add noise from the
  unity-gain frequency up to the output pole, which a larger Cc does not reduce. The tail went from 0.5 to 2 uA,
  the input pair to 72 um2 and the loads to 128 um2, with Cc at 6 pF: 160 uV. A 2 pF capacitor across the
  outputs (4 pF a side in differential mode only) narrows the second-stage band: 129 uV at ff_hot, 111 at tt,
  95 at ss_cold (noise bench, schematic, `signoff sim ... noise --samples 0`), with 71 degrees of margin and
  0.61 MHz of GBW at ff_hot.
- Cc of 8 pF left the closed-loop gain more than 2 % below its 1 kHz value at fs/2. A nulling resistor below
  about 1.6/gm5 lowered the margin and raised the noise peak (180 uV at 21 kOhm). Loads at L = 8 um gave
  127 uV but only 44 degrees in the first-stage common-mode loop.
- Broken at the load gates, the first-stage loop returns near 180 degrees at low frequency. With it open, the
  path through the second stage, C2 and the tail is positive feedback above unity. The loop has one
  counter-clockwise encirclement and 68 to 77 degrees of margin at its 0.3 MHz crossing.
- The noise bench feeds each OTA its 0.25 uA bias from an ideal current source, which makes no noise, and this
  was not written down. On a copy of the bench with the bias block's mirror in its place (schematic, circuit of
  commit ebe5759, tt and ff_hot, outside CI) the bias block's devices added less than 0.01 uV in the folded
  band and 1e-7 % of the in-band noise, as little as the OTA's own bias devices (0.001 uV). A bias current moves
  both halves of the OTA alike, and the differential output rejects it. The estimate moved from 110.833 to
  110.893 uV at tt and from 129.212 to 129.205 uV at ff_hot, through the mirror's slightly different bias
  current.
  The part that mismatch turns into differential noise is not estimated. The datasheet says so beside the
  figure.

Capacitor mismatch
------------------

- The kit's cap_cmim draws one mismatch sample per instance, with a sigma of 1 % over the square root of its
  area in um2 (0.12 % for the 8.11 um unit), and m= only multiplies that draw. Arrays written with m= were
  therefore as uncertain as one unit. In tests/cases/mismatch_draws.sp (tt, 60 samples, schematic) a 9/49
  ratio spread 1680 ppm with m= and 498 ppm with separate units. Every integrator array is now written unit
  by unit by circuit/arrays.py. The model's Monte Carlo from the same unit sigma gives a sigma of the 4 kHz
  gain of 0.004 dB (0.015 dB with m=).
- The kit's sg13_lv MOS scale threshold and gain mismatch by 1/sqrt(m W L), so an instance with m= or with
  fingers has the statistics of its separate units. Only the absolute 4 nm width and 2 nm length draws are
  not divided by m, which overstates the current sigma of a 0.5 um wide unit by about 5 %. MOS arrays keep m=.

Test-loop model
---------------

- The limit-cycle period was first found from repeated edge intervals. A run of three equal 33-clock intervals
  inside the pattern 33, 33, 33, 32 was taken for the whole cycle, which gave 33 clocks instead of 32.75. The
  period is now found from the repeat of the whole loop state (V1, V2 and the decisions).
- Settling of the loop from its .ic was first judged on eight-period sums within 0.2 %. A mixed pattern's sums
  differ by one clock (0.38 %), so that test could never pass. Settling is now judged in clocks, with a tolerance
  of two clocks, which is still well inside the 2 % window.

- Started from rest (V1 = V2 = 0), the model's loop locks into a chatter of two clock periods and about 3 mV
  on V1 when the comparator threshold lies within about 1 mV of zero and the held decision starts on the
  wrong side. The counter would then return a code of 16 on a good part. Any threshold beyond 1 mV, of either
  sign, starts the main oscillation. The counter's hold output now keeps the decision cleared for the first
  8 clocks after TEST rises, which drives V1 about 40 mV from zero, and the model's loop then settles on the
  35-clock cycle for every threshold from -3 to +3 mV and either held level.
- From rest, half the nominal Vref with a threshold of +10 mV does not start at all in the model, since the
  held steps no longer carry V1 past the threshold. The counter returns 1023 for such a part.

Oscillation bench on transistors
--------------------------------

- In the first transistor runs of the test mode the loop oscillated with the design period of 35 clocks, but
  CMP showed periods of one to twelve clocks, and the oscillation run at every corner, the distortion run at
  ss_cold and three of the eight mismatch runs of the response bench stopped with "timestep too small" a few
  tens of ns after a CLK edge. Wire loads on the latch nodes, a lower charge tolerance alone, gear integration
  alone and a higher iteration limit (itl4 = 100) did not remove either fault.
- The main cause found is the simulator's charge tolerance. Its default of 10 fC is volts on a standard cell's
  internal stack node of about 1 fF. With the trapezoidal rule the series node of the AND gate that steers the
  test reference rang to 3 V on a 1.08 V supply when CMP fell, and the comparator's decision flop was stepped
  over in one step of 1.5 ns, so it took a decision of 1 for a 0. In those runs the StrongARM latch itself
  decided right in every clock with more than 5 mV on V1. In the gear runs below the latch output held for at
  least 1.8 ns (tt) and 2.3 ns (ss_cold) after the flop's clock rose, so the circuit has its hold margin.
  Replacing the kit's resistors or the MIM capacitor's 55 mOhm series resistor by ideal parts, the KLU solver,
  a lower truncation tolerance and a damped trapezoidal rule (xmu = 0.4) each left the stop in place.
- The whole-circuit benches now run gear integration with a charge tolerance of 0.01 fC. With that, 0.5 ms of
  the oscillation bench ran through at tt and ss_cold with every decision right and the design period of 35
  clocks. It takes about three times the timepoints of the trapezoidal rule, so the 3 ms oscillation run takes
  45 to 80 minutes a corner.
- In the 3 ms runs with these settings the loop ran at 35 clocks in every period at all three corners, and tt
  gave 3657 Hz and code 280 against the model's 3657 Hz and 280. Two faults are left, both listed in
  signoff/pending. At ff_hot the run stopped with "timestep too small" at 2.28 ms. At ss_cold CMP fell for
  half a clock at the CLK rise of clock 15; the counter, which takes CMP a quarter clock after CLK, counted it
  as an edge, while the measurement, which takes CMP just before CLK rises, did not. In a repeat of the first
  0.125 ms with more nodes saved, the decision flop's outputs changed state within the first step of 2 ns
  after the CLK breakpoint while its clock and its clear held still, which points at the simulator rather than
  the circuit, but that is not proven. The same 0.125 ms with a largest step of 20 ns, and with reltol =
  1e-4, showed no glitch; neither has been run over the whole 3 ms yet.
- From rest, with 10 mV of either sign ahead of the comparator (``make start-from-rest``, tt, schematic, run on
  2026-12-24), the loop started within 20 clocks (-10 mV) and 42 clocks (+10 mV) and ran at 35 clocks, with a
  differential V1 amplitude of 214 mV. Before that run the start-from-rest bench held TEST high from time zero,
  which left the decision flop's state to the operating point; TEST now rises after 0.5 us, as in the
  oscillation bench.
- Start from rest with the comparator's offset budget (``make start-from-rest``, commit 9165ced, extracted
  integrators, schematic blocks, the four runs at once, 24 to 26 minutes each). The offset source adds to the
  comparator's plus input, so +10 mV there is a threshold of -10 mV on V1 in the model's terms. In every run
  HOLD cleared the decisions of clocks 2 to 9.

  ===========================  ===============  ===============  ==========================  =========  =======
  Run                          first CMP rise,  first rise,      periods (clocks)            code       stray
                               clock            model            (model 280)                            edges
  ===========================  ===============  ===============  ==========================  =========  =======
  ss_cold, -10 mV              21               22               8 x 35                      280        0
  ss_cold, +10 mV              stopped                                                                  
  ss_cold, +10 mV, 1 fC        17               17               8 x 35                      280        0
  ff_hot, -10 mV               23               22               8 x 35                      280        0
  ff_hot, +10 mV               17               17               8 x 35                      280        0
  ===========================  ===============  ===============  ==========================  =========  =======

  The run at ss_cold with +10 mV stopped on "timestep too small" on VCM at the CLK rise of clock 10, the stop
  that the 10 uV voltage tolerance removed from the probe. A copy of the deck with a 1 fC charge tolerance in
  place of the default (``signoff sim`` on a copy of the configuration, same commit, 27 minutes) ran through and
  is the row marked 1 fC. Every run that ran through returned the model's code, 280, for its offset. With the
  test-mode benches at 1 fC (commit 6206168, redrawn integrators) the same start at ss_cold with +10 mV ran
  through with eight periods of 35 clocks and code 280 (45 minutes beside a CI run); the other three starts were
  not run again. The model's first rise is counted from TEST rising in clock 2.
- The start-up bench stopped at ss_cold with "timestep too small" on VCM at a CLK edge under these settings,
  where the trapezoidal rule had run through. It converges with a voltage tolerance of 10 uV, a thousandth of
  its 10 mV settling window. The comparator's offset bench, which runs gear integration of its own, stopped in
  4 of 60 mismatch runs inside the clock buffer; the charge tolerance of 0.01 fC removed the stops in the three
  runs that were repeated.

Period counter
--------------

- Flops with an asynchronous clear that is low from time zero never see its edge in Icarus and stay unknown.
  The testbench asserts the clear after time zero. In d_cosim a RSTN held low at t = 0 is seen correctly.
- A synchroniser cleared to ones needs set flops, and Yosys left them unmapped against the kit's library. The
  chain now holds cmp inverted and clears to zero.
- The first testbench missed a synchroniser cleared to the wrong level and a one-flop synchroniser. A case with
  cmp high when test rises, followed by unequal periods, and an exact latency check were added.
- The current bench holds the routed counter as the kit's standard cells (circuit/period_counter.spice, typed
  out of the flow's final netlist by flow/netlist_spice.py, 234 cells and 2,788 transistors). The clock-tree
  dummy loads leave their outputs open, so the script accepts an open output pin and fails on an open input. At
  tt the supply current went from 14.21 to 14.28 uA (schematic, ``signoff sim ... current --corner tt``), and
  the bench's CPU from 93 to 836 s at almost the same iteration count, because every iteration now evaluates
  the counter's transistors. The flow bench fails when the committed netlist is not what its fresh run gives,
  so a changed RTL cannot leave a stale netlist behind; ``make counter-netlist`` copies the fresh one.
- The current bench averaged from 0.1 to 0.3 ms, 25.6 clocks, so part of a clock weighed in the mean twice. It
  now averages clocks 13 to 37, set from fs, which are three whole frames of the ADC load's eight-clock pattern,
  and stops at clock 37. At tt it gives 14.277 uA, the same as before to four figures (schematic, commit
  92b88b0, ``signoff sim ... current --corner tt --samples 0``), with 1,616 s of CPU and 27 minutes of wall time
  while some eight runs shared the eight cores.
- The test-mode benches clocked the co-simulated counter a quarter period after CLK and took CMP through an
  XSPICE flip-flop on that clock. Neither is on the part. With TEST rising 100 ns after CLK, the counter's clock
  gate passed TEST at once, its first edge came at 2.25 clocks and HOLD cleared 7 decisions, while the part,
  whose gate latch is closed while CLK is high, clears 8. The benches now clock the counter from CLK through
  the input bridge (1 ns) and leave CMP to the counter's own synchroniser. In the first 50 clocks of the
  oscillation bench at tt (extracted integrators, at 869d5fe, 490 s of CPU, 5,209 of 25,428 timepoints
  rejected) d_cosim ran through without a time reversal. HOLD fell at the CLK rise of clock 10 and cleared
  the 8 decisions of clocks 2 to 9, and CMP first rose at the end of p1 of clock 20 and stayed high for 18
  clocks, as the model's start (first rise 18 clocks after TEST) gives. The whole oscillation bench (390
  clocks, tt, at 869d5fe, extracted integrators) then ran through in 65 minutes with the same start, eight
  periods of 35 clocks, code 280 against the model's 280, a frequency error of 0.00 %, no stray CMP edge and
  done at clock 374. At ss_cold (same commit, 67 minutes) HOLD also cleared 8 decisions, CMP first rose one
  clock earlier, at the end of p1 of clock 19, and the run gave the same eight periods of 35 clocks, code 280,
  no stray edge and done at clock 373. The first 50 clocks of the start-from-rest bench at tt with no offset
  (same benches, 7 minutes) ran through as well, with the same start as the oscillation bench.
- Those runs used the former test-mode settings. With the cheaper ones (smooth guard, trtol 14, 10 fC) and the
  counter on CLK, the 40-clock probe (merge commit be223d5) stopped on "timestep too small" at the CLK rise of
  clock 10 at ss_cold, where HOLD falls, and ``make start-from-rest`` on the same commit met "time reversal" in
  d_cosim there at ss_cold. With the bridge delaying the counter's inputs by 40 ns, the probe still met "time
  reversal" at HOLD's release at tt and ff_hot. The bridge now delays all four inputs (CMP, TEST, RSTN, CLK) by a
  quarter clock, so the counter's events come in a quiet part of p1, as the former pulse clock's did. Delayed
  together, the inputs keep the part's order: TEST rises while the counter's clock is high, so HOLD clears the
  decisions of clocks 2 to 9 and falls a quarter clock after the CLK rise of clock 10, half a clock before the
  first free decision, and CMP is read half a clock after its last change. With it the probe ran 40 clocks at tt
  and ff_hot with the first CMP rise at the end of p1 of clock 20, as in the runs above, and no wrong decision.
  At ss_cold it still stopped at clock 10, until the Newton tolerance was raised (simulator settings).
- The model takes the hold as the counter's HOLD_CLOCKS and the phase in which TEST rises, which give 8 held
  decisions in p1 and 7 in p2. From rest both give the same decisions for every threshold from -20 to +20 mV
  (in steps of 0.25 mV) and either held level, because V1 is still about 25 mV from zero when the hold ends.
  At zero threshold both give the first rise 18 clocks after TEST and code 280. A hold of 20 delays the first
  rise to clock 20, and no hold from a high decision chatters at two clocks (code 16).
- The planted logic fault (tests/faults/counter_first_stage.patch) takes the edge detector from the
  synchroniser's first stage. Every interval stays the same, so only the testbench's latency check sees it.
- In the CI run of cc99366 that fault was not caught: the bench script exited 1 when the testbench counted a
  failure, so signoff read no figure from the patched copy and saw no row go from pass to fail. The script now
  exits 0 once the testbench has run and prints the count, and exits non-zero only when it cannot compile, run
  or read the testbench. ``make counter-bench`` checks the count itself.

Decision store
--------------

- The decision flop was clocked by the CKC edge that also resets the StrongARM latch, so its data fell inside
  its own hold window. CKC now holds the latch in evaluation for three delay units, and a store pulse CKS
  from the first to the second unit sets the store, so the store's data changes only after CKS has fallen.
- In the decision bench the kit's D flip-flop still changed state when its clear was released, and followed its
  data while its clock was high, at steps of 2 ns; a largest step of 0.2 ns gave clean decisions, so this was
  the simulator stepping over the flop's keeper. The store is now a NAND set-reset latch whose set and reset
  are gated by CKS, which the simulator resolved at every step size tried. The trapezoidal rule also resolved
  the StrongARM latch the wrong way for some 1 to 5 mV inputs at steps of 2 ns, so the decision bench runs
  gear integration.
- With the new store the decision bench (schematic, 40 decisions, `signoff sim ... decision --samples 0`) gives
  a store margin of 21.8 ns at tt, 21.8 ns at ss_cold and 19.5 ns at ff_hot, and one CMP edge a decision at
  every corner, with every decision of 1 mV and more right.
- The comment beside the 150 fF capacitors on the store latch's outputs gave them as protection against a kick
  of up to 2 ns. The flips they stop were a second solution of the simulator's implicit step (see the simulator
  settings below), not a physical kick, so the netlist now marks them as a simulator control. On silicon they
  only slow CMP, which moves at most 2.9 ns after the store clock rises (ss_cold), where p2e rises 38 ns or more
  after it (ff_hot), and they cost about 200 um2 and 0.18 pC a CMP edge.
- The latch's decision came 3.6 ns ahead of the store clock at ff_hot with 1.08 V, and no row held that margin.
  The decision bench's measurement now takes the decision as the last rise of SETA or SETB through VDD/2 between
  the latch clock and its reset, reads a decision after the store clock as a negative margin, and fails when the
  latch does not decide. A project row holds the least margin over inputs of 1 mV and more to 1 ns, two to four
  regeneration time constants (0.27 to 0.34 ns at the corners and 0.53 ns at ff_hot with 1.08 V, from the
  decision time against the log of the input). The decision bench (schematic, 40 decisions, commit dfc781c,
  ``signoff sim ... decision --samples 0``, the last column with ``--at vdd=1.08``) gives:

  =========================  =======  =======  =======  ===============
  Figure                     tt       ss_cold  ff_hot   ff_hot, 1.08 V
  =========================  =======  =======  =======  ===============
  decision margin (ns)       5.72     7.55     4.17     3.64
  store margin (ns)          22.02    22.08    19.62    19.92
  stray edges, wrong         0, 0     0, 0     0, 0     0, 0
  =========================  =======  =======  =======  ===============

  The measurement reads the input at the store clock, where the bench's 1 mV steps read 0.90 mV (the source
  has moved by then), so those two decisions are not judged by any of the three rows, and the least margin comes
  from the 2 mV steps. Read from the waveform of the ff_hot run of the CI run of 3d38d27, the 1 mV decisions
  came 3.94 ns ahead of the store clock and the 0.03 mV one 2.89 ns, both above the row's 1 ns.

Crossings
---------

Each block's shortest bench was run once at four crossings of the specification's ranges, through signoff with
the crossings configuration (``make crossings``, outside CI): ss MOS with wcs passives at 1.08 V and -40 C
(ss_cold), ff MOS with bcs passives at 1.08 V and 85 C (ff_hot with ``--at vdd=1.08``), ss MOS with bcs passives
at 1.08 V and -40 C (ss_bcs), and ff MOS with wcs passives at 1.32 V and 85 C (ff_wcs). Every figure is from the
schematic with wire-load estimates, on one thread, from ``signoff sim benches/blocks/crossings.toml BENCH
--corner C`` (the offset with its 20 fixed-seed samples).

================================================  ==============  ==============  ==============  ==============  ==============
Figure                                            Row             ss_cold         ff_hot, 1.08 V  ss_bcs          ff_wcs
================================================  ==============  ==============  ==============  ==============  ==============
OTA bias current (uA)                             0.225 to 0.275  0.255           0.260           0.255           0.262
test reference VREFP - VREFN (mV)                 20 to 40        33.0            28.0            27.0            34.4
non-overlap, shorter and longer gap (ns)          20 to 300       60.2, 60.4      45.6, 45.8      42.5, 42.6      63.9, 63.9
early phase ahead of its late phase (ns)          above 0         13.4            10.3            9.6             14.0
switch path time constant at VCM +- 0.15 V (us)   at most 0.38    0.051           0.018           0.042           0.018
decision store margin (ns)                        at least 5      22.2            19.9            15.8            27.4
stray CMP edges, wrong decisions                  0, 0            0, 0            0, 0            0, 0            0, 0
comparator offset, mean -+ 3 sigma (mV)           within +-10     -6.32, +3.88    -8.87, +5.71    as ss_cold      as ff_hot
phase margin, dm, cm, first-stage loop (deg)      60, 45, 45      91.6, 96.2,     69.4, 86.5,     80.9, 88.0,     82.7, 93.8,
                                                                  73.9            67.3            66.8            74.2
least GBW of the four configurations (MHz)                        0.87            0.58            0.87            0.55
================================================  ==============  ==============  ==============  ==============  ==============

- At ff_wcs the decision bench first stored 7 of its 40 decisions with the wrong sign, inputs of 1 and 5 mV
  among them, with the default charge tolerance of 10 fC. The comparator and its inputs carry no kit passive, so
  the latch is the same as at ff_hot, where every decision was right. A 45 us run at 0.1 fC decided right, so
  the decision bench runs at 0.1 fC and a project row holds its wrong decisions to 0.
- The offset bench holds no rppd or cap_cmim, so ss_bcs and ff_wcs differ from ss_cold and ff_hot only in the
  passive model sections. Seeds 1 and 2 gave the same offsets there (-3.60 and -0.80 mV at ss_bcs and ss_cold,
  -6.00 and -1.60 mV at ff_wcs and ff_hot), so their 20 samples were not run again. The low-supply ff figure
  meets the row by 1.1 mV.
- At ff_hot with 1.08 V the stability bench stopped on its own check, because the input common mode was 12.6 mV
  below VCM against 10 mV. The input pair's gate current of about 1.6 pA at 85 C flowed through the bench-only
  10 GOhm paths across C2. In the circuit the virtual grounds are reset every clock, so the leak moves them by
  microvolts. The paths are now 1 GOhm (pole near 30 Hz): on a copy of the bench run at all five corners the
  input common mode stayed within 3.3 mV and the margins moved by less than 0.1 degree (ff_hot after the change:
  71.1, 86.6 and 67.6 deg). The margins given above for that crossing were read from the first run's files.
- The least margin from the latch's decision to the store clock is 3.6 ns at ff_hot with 1.08 V and 4.7 ns at
  ss_bcs, where short bcs delays meet a slow latch. A project row now holds it to 1 ns (see the decision store
  notes).

Simulator settings of the whole circuit
---------------------------------------

- Measured on 40 clocks of the oscillation bench at ss_cold from rest (schematic, one thread, harness wire
  load of 1 fF on every node unless noted). A decision is counted wrong when CMP after the store pulse differs
  from the sign of V1 at the latch clock, over 38 decisions with more than 1 mV on V1.

  =========================================  ===========  ===============  =====================================
  Integration and tolerances                 s a clock    wrong decisions  Note
  =========================================  ===========  ===============  =====================================
  trapezoidal, 1 fC                          3.1          8
  trapezoidal damped (xmu 0.2), 1 fC         3.1          10
  trapezoidal, 5 fF on every node, 1 fC      2.6          18
  trapezoidal, 0.1 fC                        3.9          1                stopped on "timestep too small" at
                                                                           clock 39
  trapezoidal, truncation tolerance 4        4.5          1
  trapezoidal, truncation tolerance 2.5      7.4          1
  trapezoidal, truncation tolerance 1        10.5         0
  gear, 1 fC                                 7.3          0                stopped at the latch clock of clock 20
  gear, 0.3 fC                               8.3          0
  gear, 0.1 fC                               10.4         0
  backward Euler, 1 fC                       above 20                      not finished in 14 minutes
  =========================================  ===========  ===============  =====================================

- The matrix load takes 89 % of the CPU, most of it in the PSP model of about 400 transistors, so an iteration
  costs about 1.85 ms and 2.5 s a clock allows some 1350 iterations, or about 280 timepoints at five iterations
  each. The trapezoidal rule at its default tolerances already takes 310 timepoints a clock and decides wrong.
- Two mechanisms were seen in the waveforms. The step that crosses the rise of CKC is about 3 ns long, ten times
  the latch's regeneration time constant, and the trapezoidal rule's growth factor turns negative beyond two
  time constants, so the latch can regenerate the wrong way (clock 18, V1 of +7.4 mV). The store latch also
  changed state within one step of 2.5 to 2.8 ns near the fall of CKC while both its set and reset inputs were
  idle (clock 21, V1 of +20 mV): Newton's iteration settled on the latch's other stable state. The local
  truncation error check passes both steps, because its tolerances are relative to the charge and current of
  the step being judged. An extra probe node whose charge follows the latch's differential output did not change
  the steps for the same reason.
- The test-mode benches (oscillation and start from rest) therefore run gear integration with a charge
  tolerance of 0.3 fC, at about 8.5 s a clock over the 390 clocks at tt and ff_hot (schematic), and the 2.5 s
  budget is missed (listed in signoff/pending). The current and start-up benches, where the comparator is idle,
  run the trapezoidal rule with 1 fF on every node and a 1 fC charge tolerance, damped slightly (xmu 0.4). The
  damping kept mismatch sample 7 of the response bench at tt from stopping on VCM at 0.61 ms (0.62 ms in 160 s
  against a stop after 158 s undamped; gain step -2.7361 dB against -2.7367 dB at tt), but it did not remove the
  stop of the distortion bench at ss_cold (0.43 ms, on VCM). The response and distortion benches therefore run
  gear integration, at about 2.4 times the CPU of the trapezoidal rule (mismatch sample 7 to 0.62 ms: 387 s).
- The comparator's offset bench ran at 175 s a sample with gear, a 0.01 fC charge tolerance and a 5 ns print
  step, which ngspice also takes as its largest step, and carried two more comparators for the AC input
  capacitance through the transient. With the input capacitance in its own AC deck, a 0.1 fC charge tolerance
  and a 20 ns print step it takes 18 s a sample, and 20 samples at ss_cold ran through with a 3 sigma offset of
  5.42 mV. The decision bench with a 20 ns print step gave a store margin of 18.35 ns at ff_hot against 18.39 ns
  with 5 ns.

- The same 40 clocks at ss_cold on the reduced extraction of commit e2d21e3 (gear, 0.3 fC, KLU, one thread,
  ``signoff sim ... --samples 0`` on copies of the deck) took 10.1 s a clock with 1160 timepoints a clock, 30 %
  of them rejected, and 3.9 iterations each. Two of the 38 decisions were stored wrong: CMP went from 0 to
  1.02 V within one step of 1.45 ns, 16 ns after the store pulse had ended and 4 ns before CKC fell, with
  nothing else moving (clocks 11 and 38, V1 of -30 and -35 mV). This is the second mechanism above, on a netlist
  that differs from the schematic only in its wiring, so 0.3 fC does not keep it out in general. With a 10 uV
  voltage tolerance (vntol) the same clocks took the same CPU and decided all 38 right; with a 100 pA current
  tolerance (abstol) it took 9.0 s a clock and stopped on "timestep too small" at clock 27.5, and with both at
  clock 36.5. None of these settings is adopted: one run each does not show that a setting decides right
  rather than that the error moved.
- The same 40 clocks at tt and ff_hot showed the store latch at fault as well: at tt CMP rose within a step of
  0.67 ns at clock 18.502, fell 0.01 ns later, and rose again within a step of 0.88 ns at 18.507 (V1 of -3.7 mV);
  at ff_hot it rose and fell within 0.01 ns at clock 13.502. The latch's outputs carried 10 fF of wiring, so over
  a step of 1 ns C/h was some 10 uS against the NANDs' gain of tens of uS, and the implicit step had a second
  solution with the latch in its other state. Each output now carries about 150 fF (cap_cmim). The same 40
  clocks then decided all 38 right with one CMP edge a decision at tt, ss_cold and ff_hot (10.1, 10.0 and 8.9 s
  a clock; before: 1, 2 and 0 wrong, with 6, 6 and 4 edges against 2). The decision bench gives store margins of
  22.0, 22.1 and 19.6 ns, no stray edge and no wrong decision at the three corners.
- In the CI run of commit b70b276 (schematic, whole circuit) the oscillation bench gave eight periods of 35
  clocks and code 280 at tt and ss_cold, with no stray CMP edge. At ff_hot CMP fell 11 ns after the CLK rise of
  clocks 203 and 378, where no decision is taken, and one decision gave two edges, so the counter counted one
  edge more than the measurement. The decision bench at ff_hot shows one edge a decision, so the cause lies in
  the whole circuit (a load or a kick on the store's nodes at the phase edges, or the simulator) and is not
  found yet.
- In the same run mismatch sample 7 of the response bench at tt stopped on "timestep too small" at VCM under
  the trapezoidal rule, as the distortion bench had at ss_cold before it was moved to gear integration.
- The settings were measured again on the netlist of commit c05e8a3 (reduced extraction, decision store with
  150 fF): 40 clocks of the oscillation bench from rest, one run a corner with ``signoff sim ... --samples 0``,
  Newton iterations counted by ngspice (``rusage``). An iteration costs about 2.3 ms of CPU (87 % of it in
  loading the devices, 7 % in factoring and solving 1,908 equations), so 2.5 s a clock allows some 1,100
  iterations. A decision is wrong as defined above.

  =========================================  =========  ===============  ===============  ===============
  Integration and tolerances                 corner     iterations a     wrong decisions  Note
                                                        clock
  =========================================  =========  ===============  ===============  ===============
  trapezoidal, 1 fC (harness)                ss_cold    1,518            2 of 30
  trapezoidal, 10 fC                         ss_cold    1,140            5 of 31
  trapezoidal, 1 fC, 40 fF on OUTA, OUTB     ss_cold    1,540            0 of 31
  same                                       tt         1,482            16 of 30
  same                                       ff_hot     1,462            9 of 29
  trapezoidal, 1 fC, 80 fF on OUTA, OUTB     ss_cold    1,536            0 of 31
  trapezoidal, 1 fC, 150 fF on OUTA, OUTB    ss_cold                                      stopped, clock 30.5
  trapezoidal damped (xmu 0.2), 1 fC         tt         1,585            16 of 27
  same                                       ss_cold    1,756            10 of 31
  same                                       ff_hot                                       stopped, clock 29.5
  trapezoidal damped (xmu 0.1), 1 fC         tt         1,702            7 of 28
  same                                       ss_cold                                      stopped, clock 20.5
  same                                       ff_hot     1,842            16 of 31         one stray edge
  trapezoidal, 1 fC, 2 us largest step       ss_cold                                      stopped, clock 11.5
  gear, 1 fC                                 ss_cold    3,852            0 of 31
  gear, 3 fC                                 tt         2,662            0 of 30
  same                                       ss_cold    2,965            0 of 31
  same                                       ff_hot     2,541            0 of 31
  gear, 10 fC                                tt         1,951            0 of 30
  same                                       ss_cold                                      stopped, clock 17.5
  same                                       ff_hot                                       stopped, clock 34
  =========================================  =========  ===============  ===============  ===============

- In the waveforms of the wrong decisions under the trapezoidal rule, one step of 2 to 2.5 ns takes P1 from VDD
  to ground and CKC from ground to VDD, and at its end the latch has regenerated the wrong way (at ss_cold,
  clock 11.5, V1 of -29 mV: OUTA at 0.40 V and OUTB at 0.96 V). The latch regenerates within that step, and a
  one-step rule whose growth factor is negative for a fast growing mode (trapezoidal, damped trapezoidal and
  backward Euler alike) returns the growing mode with its sign reversed and its size kept, so the wrong side
  wins. Gear's two-step formula returns it much reduced, and the input pair sets the sign again in the smaller
  steps that follow. The charge check did not cut that step; the latch's nodes carry only a few fC. Extra
  capacitance on the latch outputs helped at ss_cold but not at tt and ff_hot, where the latch is faster, and
  it would slow the comparator; none is added.
- 390 clocks at each corner with gear at 3 fC: at ff_hot the run went through, with 3 of 377 decisions stored
  wrong and two stray CMP edges, so the bench read 37-clock periods and a 13.8 % frequency error; at tt and
  ss_cold it stopped with "timestep too small" at clocks 53.5 and 99.5. The test-mode benches therefore keep
  gear at 0.3 fC.
- The response and distortion benches, where the comparator is idle, ran through under the harness's
  trapezoidal rule at tt, ss_cold and ff_hot, and the response bench in its eight mismatch samples at tt, at
  1,030 to 1,100 iterations a clock (2.8 to 3.0 s of CPU a clock with up to eight runs sharing the cores). At tt
  the gear run took 2,740 iterations a clock and gave gains of -0.3081, -3.0478 and step -2.7398 dB, against
  -0.3086, -3.0495 and -2.7408 dB under the trapezoidal rule. THD was -69.90, -69.95 and -70.08 dBc at tt,
  ss_cold and ff_hot. Both benches now run the trapezoidal rule.
- The stops. Of the 16 stops in these runs, 12 came 44 to 62 ns after the CLK fall, as the output inverter of the
  comparator's window delay switches and CKC falls, two 19 ns after it at the rise of CKC, and two 88 ns after
  the CLK rise. In the two stops saved in full, the window delay's inner node was at 0.10 and 0.54 V and moving
  at the last accepted point, after steps of 2 to 5 ns. Newton's iteration then failed at every retry down to
  2.5e-19 s. A reproducer (gear, 10 fC,
  ss_cold, stop at 136.777 us) stopped at the same instant with the default sparse solver instead of KLU, and
  with every node saved; it ran through its 17.6 clocks without the 1 fF on every node, without the 1 TOhm on
  every node, or with a 10 uV voltage tolerance, and stopped earlier with a 100 pA current tolerance or 1 GOhm
  on every node. With the 10 uV tolerance and gear at 10 fC, 40 clocks at ss_cold and ff_hot stopped again
  (clocks 19.5 and 11), and with gear at 3 fC the run at ss_cold stopped at clock 3.5. So no setting removes the
  stops; each change moves the trajectory and with it the place of the next stop. Without the period counter's
  co-simulation (HOLD from a source with the same timing) the reproducer stopped at clock 4.5 on VCM, at the
  same phase of the clock, so the co-simulation is not needed for them. The cause inside the iteration is not found.
  One explanation fits what was seen, read in the ngspice sources and not tested: ngspice's Newton loop (NIiter)
  starts each retry of a failed step from the last iterate of the failed attempt, and the OSDI devices (every
  PSP transistor and rppd resistor here) take their terminal voltages from that vector, where the built-in
  devices predict theirs from the accepted states. A first attempt that diverges across the window delay's
  output edge would then leave every retry, however short, starting from voltages far from any solution.
- A timestep guard. Pulse sources that drive only 1 MOhm each put a breakpoint every 2.5 ns from 10 to 80 ns
  after each CLK fall and from 40 to 100 ns after each CLK rise, where ngspice lands a timepoint and restarts
  with a short first-order step. With gear at 0.3 fC, the run at ss_cold that stopped at clock 21.5 in the CI
  runs of c05e8a3 and 15d5a71 went through 30 clocks with a guard from 35 to 72.5 ns alone, at 3.7 iterations a
  timepoint against 7.8 without. With both windows, 40 clocks at tt, ss_cold and ff_hot took 4,560, 4,730 and
  4,380 iterations a clock at 3.4 a timepoint, with every decision right. With gear at 3 fC and the same guard
  the run at ss_cold still stopped, at clock 32.5, 28 ns after the CLK fall. The test-mode benches then
  carried the guard with gear at 0.3 fC. In the CI run of 1f07663 the oscillation bench went through at all three
  corners with the guard: eight periods of 35 clocks at tt and ss_cold, 36 and seven of 35 at ff_hot, codes equal
  to the counted clocks and no stray CMP edge, in 76, 78 and 74 minutes; tt and ff_hot gave the same figures as
  without the guard.
- Breakpoints across the latch's regeneration. The trapezoidal rule's wrong decisions came from one step of 2 to
  3 ns across the rise of CKC, so breakpoints were put across that rise alone, where each one restarts the
  rule with a first step of a tenth of the gap to the next. Measured on 40 clocks from rest on the netlist of
  commit 8dba76a (reduced extraction), the harness's trapezoidal rule (1 fC, xmu 0.4) and KLU, one run a
  corner with ``signoff sim ... --samples 0`` and seven runs sharing the cores:

  =====================================================  ==========================  ===============  ==========
  Breakpoints                                            iterations a clock          wrong decisions  Note
                                                         (tt, ss_cold, ff_hot)
  =====================================================  ==========================  ===============  ==========
  every 2.5 ns, 10 to 80 ns after CLK fall, 40 to 100    2,359 (ss_cold only)        0 of 31
  ns after CLK rise (the guard of the gear runs)
  same, and every 0.5 ns from 12 to 30 ns after CLK      2,704, 2,708, 2,694         0
  fall
  same, every 1 ns from 12 to 31 ns                      2,516, 2,539, 2,510         0
  every 1 ns from 12 to 31 ns alone                      1,749, stopped, 1,778       0                stopped at
                                                                                                      clock 11.5
  every 1 ns from 12 to 31 ns, and every 5 ns from 10    2,246, 2,325, 2,242         0
  to 85 and 40 to 105 ns
  every 1 ns from 12 to 31 ns, every 5 ns from 40 to     1,925, 2,101, 1,932         0
  70 ns after CLK fall and 80 to 95 ns after CLK rise
  =====================================================  ==========================  ===============  ==========

- The last two were run over the whole 390 clocks at the three corners. Both stored every decision right (380,
  381 and 380 decisions with more than 1 mV on V1), with no stray CMP edge, and gave the periods and codes of the
  gear runs: eight periods of 35 clocks and code 280 at tt and ss_cold, and 36 then seven of 35 clocks and code
  281 at ff_hot. The last took 1,936, 2,126 and 1,943 iterations a clock, or 4.7 to 5.1 s of CPU a clock with
  six runs and other work sharing the cores, against about 4,500 iterations under gear at 0.3 fC. The test-mode
  benches now run the trapezoidal rule with that guard. The 2.5 s a clock, about 1,100 iterations, is still
  missed: the trapezoidal rule with no breakpoints at all took 1,518 iterations a clock at ss_cold.
- In the CI run of cc99366, the first with these settings, the rows took 40 minutes, set by the oscillation bench
  (about 38 minutes a corner with up to eight runs sharing the cores), and the planted faults 10 minutes more,
  because the two circuit faults reran the response bench at three corners, two corners at a time. Both faults
  also lift the 2 kHz gain out of the window of function_tt (+0.14 and about +1.1 dB against -0.01 dB at most,
  model), a single run at tt, so they are now aimed at that row.
- The latch's regeneration (from CKC at 10 % to 0.5 V between its outputs) spans 18.1 to 21.7 ns after the CLK
  fall at tt, 20.5 to 24.4 ns at ss_cold and 15.9 to 19.0 ns at ff_hot (24 clocks a corner). Breakpoints from
  14 to 25 ns alone took 2.7 to 6.5 % fewer iterations over the 390 clocks (1,884, 2,007 and 1,817 a clock) and
  also stored every decision right, but leave less than 2 ns of margin at ss_cold and ff_hot, so the guard keeps
  12 to 31 ns.
- The start-from-rest bench carries the same settings. One run at tt with +10 mV ahead of the comparator
  (``signoff sim signoff/biquad.toml rest --corner tt --at offset=0.01``, commit 2f3955b) stopped at the default
  30-minute limit while it shared the cores with a whole CI run, before the end of its 390 clocks, so it gave no
  figure. The bench now has 60 minutes, as the oscillation bench has. It has not been run to its end with these
  settings.
- ``make start-from-rest`` now runs -10 and +10 mV at ss_cold and ff_hot, the four runs at once, in place of
  tt with -10, 0 and +10 mV, because the offset's 3 sigma reaches 7.3 mV at ff_hot and the start has to be shown
  at the extreme corners. The four took about 50 minutes each on commit b7976a7, so the bench's bound is now
  100 minutes.
- The CPU of a test-mode clock was cut against the landed netlist (commit b7976a7) on the probe, the oscillation
  bench's first 40 clocks from rest (``make cpu-probe CORNER=ss_cold``, benches/probe.sp), which prints the
  transient's Newton iterations, accepted and rejected timepoints and CPU seconds a clock from ngspice's
  ``rusage all``. Each setting ran once a corner with ``signoff sim ... --samples 0``, on the reduced extraction
  and one thread, the levers on copies of the decks. The iteration counts repeat exactly. The CPU seconds vary by
  a fifth with the load on the cores, so they are compared only between runs started together. A decision is
  right when CMP, read once a clock 100 ns before CLK rises, changes at the same clocks as in the landed probe at
  that corner, with no CMP edge outside a store window and one at most in it, and when CMP after each store
  has the sign of V1 at the latch clock (30 or 31 decisions a corner with more than 1 mV on V1 and HOLD low).
  In the landed probe at ss_cold the accepted timepoints fell about 150 a clock in 10 to 35 ns after each CLK
  fall, where the guard's breakpoints every 1 ns restart the trapezoidal rule at first order, 75 in 40 to 100 ns
  after the CLK fall and 50 in 80 to 100 ns after the CLK rise (the breakpoints every 5 ns), 26 at the counter's
  clock edges and one every 0.2 us elsewhere.
- The levers at ss_cold, each against the landed settings (a guard of breakpoints, trtol 7, 1 fC). The smooth
  guards are described below. Each row changes only what it names, and "adopted" stands for the row so marked:

  ========================================================  =======  ==========  ===========  ================
  Setting                                                   commit   iterations  accepted,    decisions
                                                                     a clock     rejected a
                                                                                 clock
  ========================================================  =======  ==========  ===========  ================
  landed                                                    b7976a7  2,101       449, 117     reference
  charge tolerance 10 fC                                    ebe5759                           stopped at clock
                                                                                              4.0 on VCM
  largest step 0.5 us                                       ebe5759  2,070       432, 120     right
  first smooth guard, across the latch alone, trtol 7       ebe5759  2,010       398, 127     right
  first smooth guard, 0.3 ns and 2 ns steps, trtol 7        ebe5759  1,790       341, 123     right
  one rppd a nulling resistor                               f351a21  2,103       448, 118     right
  first smooth guard, 0.5 ns and 3 ns steps, trtol 7        f351a21  1,699       316, 115     right
  first smooth guard, trtol 7, 10 fC                        f351a21  1,375       252, 68      right
  first smooth guard, trtol 14                              f351a21  1,151       230, 53      right, but the
                                                                                              guard bounded
                                                                                              nothing from 12
                                                                                              to 19.5 ns
  first smooth guard, trtol 14, 10 fC                       f351a21  881         163, 28      one wrong
                                                                                              (clock 39)
  first smooth guard, trtol 20                              f351a21  907         182, 23      wrong from
                                                                                              clock 14
  breakpoints, trtol 14, 10 fC                              f351a21  1,203       284, 22      right
  smooth guard, trtol 14                                    f351a21  1,359       285, 67      right
  smooth guard, trtol 7, 10 fC                              f351a21  1,369       273, 68      right
  smooth guard, trtol 7, reltol 2e-3, 10 fC                 f351a21  1,097       232, 42      right
  smooth guard, trtol 14, 10 fC                             f351a21  1,107       232, 42      right
  smooth guard, trtol 14, 10 fC, latch window to 28 ns      f351a21  1,109       229, 44      right
  smooth guard, trtol 14, 10 fC, largest step 0.5 us        f351a21  1,080       217, 42      right
  smooth guard, trtol 14, 10 fC, three phases (adopted)     f351a21  1,095       241, 30      right
  adopted, 0.4 ns across the latch                          f351a21  1,052       226, 29      right
  adopted, 3 ns steps in the edge windows                   f351a21  1,071       231, 30      right
  adopted, 0.4 ns across the latch, largest step 0.5 us     f351a21                           stopped at clock
                                                                                              10.0 on VCM
  adopted, no phase-1 window, largest step 0.5 us           f351a21  972         203, 23      right
  adopted, no phase-1 window                                f351a21  1,002       218, 23      right at ss_cold,
                                                                                              stray CMP pulse
                                                                                              at ff_hot
  ========================================================  =======  ==========  ===========  ================

- The smooth guard. ngspice's truncation-error check of a capacitor whose voltage is a sine of angular frequency
  w under the trapezoidal rule settles at steps of about 0.8/w at trtol 7 and 1.1/w at trtol 14 (a sine alone,
  steady state), whatever the amplitude, because its tolerance follows the capacitor's own current. Sines
  switched on by a smooth window, on nodes of their own with 1 pF each, therefore bound the step without a
  breakpoint: about 0.3 ns from 10 to 31 ns after each CLK fall (at most 0.35 ns on a deck of the guard alone),
  2 ns from 28 to 72 ns after it and from 78 to 98 ns after each CLK rise. It is a bench-only
  simulator control in test_mode.inc and loads no circuit node.
- A sine met with steps longer than about a third of its period is sampled near one phase and bounds nothing.
  The first smooth guard opened its windows at 12, 38 and 78 ns, where the steps were already 1 to 2 ns at trtol
  14, and from 12.5 to 19.5 ns after the CLK fall the run at trtol 14 took steps of 1 ns; with 10 fC it stored
  one decision wrong. Even at trtol 7 its phase-1 window held 3 timepoints a clock where the breakpoints had
  held 50, so it bounded nothing there. On a deck of the guard alone the steps grew past the bound from trtol 8 on and reached 2 ns
  at trtol 14. The windows now open at the end of a CLK edge (10 ns after it), where ngspice restarts with short
  steps, and the phase-1 window sweeps its frequency up from 10 ns steps at 10 ns to 2 ns steps at 78 ns. On the
  guard-alone deck this held the bound at trtol 14 (at most 0.41 ns from 12 to 31 ns) and lost it again at trtol
  20. With two phases (sine and cosine) a fifth of the guard's steps were rejected, because the check's
  tolerance and its third difference of the charge are taken a step and a half apart; three phases 60 degrees
  apart cut the rejections from 73 to 12 over four clocks of that deck.
- Without the phase-1 window the probe took 1,002, 923 and 944 iterations a clock at ss_cold, tt and ff_hot, but
  at ff_hot CMP pulsed high for 2 ns 79 ns after the CLK rise of clock 11, at the start of phase 1 where no
  decision is taken, as in the CI run of b70b276 (two stray edges). The window stays. Its share is about 8 % of
  the iterations.
- Steps of 0.4 ns across the latch took 1,052 and 1,013 iterations a clock at ss_cold and ff_hot, 4 and 2 % fewer
  than the adopted 0.3 ns, with the decisions right at both. They are not adopted, because the trapezoidal rule
  returns a mode of 0.3 ns time constant with its sign reversed beyond 0.6 ns, and 0.4 ns leaves too little of
  that margin for so small a saving. Steps of 3 ns in place of 2 ns in the edge windows took 1,071 and 980
  iterations a clock at ss_cold and ff_hot (3 and 5 % fewer), also with the decisions right, and are not
  adopted either: those windows are there against stops that came once in hundreds of clocks, which 40 clocks
  do not test, and the 390-clock run was made with 2 ns.
- The largest step of 0.5 us saved 2 to 3 % of the iterations and stopped one run on "timestep too small" at a
  CLK rise, as 2 us had in an earlier record, so the step stays 0.2 us. A relative tolerance of 2e-3 with trtol
  7 gave the same iterations as trtol 14, because the guard then has to be sized for the same truncation
  tolerance and Newton's iteration was not the limit, so reltol stays at its default. Closing the latch window at
  28 ns saved nothing.
- The adopted settings (commit 81c0eb0): the smooth guard of three phases, trtol 14 in the test-mode decks, and
  the default 10 fC charge tolerance in the harness. The probe at each corner, the landed figures from the same
  probe on b7976a7 (reduced extraction):

  =======  ====================  ====================  ==================  ==========
  corner   iterations a clock    accepted, rejected a  CPU s a clock       decisions
           (landed, adopted)     clock (landed;        (landed, adopted)
                                 adopted)
  =======  ====================  ====================  ==================  ==========
  ss_cold  2,101, 1,099 (52 %)   449, 117; 243, 30     9.46, 5.16 (55 %)   right
  tt       1,925, 1,026 (53 %)   426, 103; 236, 25     not run, 5.10       right
  ff_hot   1,932, 1,030 (53 %)   420, 102; 228, 25     not run, 5.50       right
  =======  ====================  ====================  ==================  ==========

  The CPU seconds at ss_cold come from the two probes started together on one machine (b7976a7 in its own
  worktree, 81c0eb0 with ``make cpu-probe``); at tt and ff_hot the adopted probe ran with other work on the cores
  and no landed probe beside it. The landed iteration counts at tt and ff_hot are those of the landed probe's
  earlier runs.
  The 40 % goal for the CPU of a test-mode clock is not reached: 55 % at ss_cold side by side. The three nearest
  attempts, by iterations a clock at ss_cold, were the adopted settings without the phase-1 window and with a
  0.5 us largest step (972, 46 %, decisions right at ss_cold, but without that window ff_hot gave a stray CMP
  pulse and the 0.5 us step stopped another run), the first smooth guard at trtol 14 and 10 fC (881, 42 %, one
  decision wrong) and the same at trtol 20 with 1 fC (907, 43 %, wrong from clock 14).
- One rppd a nulling resistor. The layout script drew each 115 um nulling resistor as eight rppd PCells in
  series, so the extraction held eight r3_cmc devices, each with a thermal node, for every resistor. Each is now
  one PCell folded by its own bends (b = 7, 13.74 um stripes), and the schematic gives the same device, whose model
  length equals the former 115 um. The integrators configuration ended SIGNOFF PASS on commit f351a21 (DRC, LVS,
  extraction, and the step row within -0.68 to +0.04 % at the three corners) and ``make check-layout`` found no
  violation. The probe at ss_cold with the landed settings on this netlist, started together with the landed
  probe, took the same iterations (2,103 against 2,101 a clock) with 196 fewer equations and 10.16 against 10.39 s
  of CPU a clock, 2 % less, where an earlier record had 11 %: the r3_cmc devices cost little beside the PSP
  transistors. The extracted resistor lost the contact resistance of 14 segment ends (about 1.4 %), which
  moved THD at tt from -69.902 to -69.870 dBc (distortion bench, 1 fC).
- The oscillation bench over its 390 clocks at ss_cold with the adopted settings (commit 81c0eb0, ``signoff sim
  signoff/biquad.toml oscillation --corner ss_cold --samples 0``) gave eight periods of 35 clocks, 3657.1 Hz
  against the model's 3657.1 Hz, code 280 equal to the counted clocks and no stray CMP edge, as the landed
  settings had, in 33 minutes of wall time with up to four runs of ours and other work on the cores. At tt it gave
  the same periods and code, and at ff_hot 3644.1 Hz (-0.36 %) and code 281 equal to the counted clocks, also as
  before, both with no stray CMP edge and in 29 minutes.
- The decision bench keeps its own settings, which no lever changed. On commit 81c0eb0 it gave store margins of
  22.015, 22.083 and 19.616 ns at tt, ss_cold and ff_hot, with no stray edge and no wrong decision.
- The normal-mode benches with the default 10 fC, on the netlist of commit f351a21 with copies of the decks, and
  the landed b7976a7 run beside them: response at tt -0.3086, -3.0495 and step
  -2.7409 dB against -0.30863, -3.0495 and -2.7408 dB (483 s against 623 s of wall time, started two minutes
  apart). The distortion bench at tt gave -69.873 dBc with 10 fC against -69.870 dBc with 1 fC on the same
  netlist and -69.902 dBc on b7976a7, each at a swing of 0.54059 V. On commit 707bc38 at tt the start-up bench settled at
  53.17 us with V1 4.47 mV and V2 0.16 mV (53.2 us, 4.5 and 0.1 mV in the record above), and the model bench gave
  0.0111 dB between the model and the transistors (0.0112 dB in the README). The current bench, which also takes
  the harness's options, was not run with 10 fC.
- Fewer devices an iteration (lever of the switched-capacitor CMFBs' 64 switch transistors) was not measured,
  and no circuit was changed for the simulator. The start-from-rest bench carries the new settings (runs in the
  oscillation bench notes).
- With the counter's inputs delayed a quarter clock (period counter notes) the probe at ss_cold stopped on
  "timestep too small" at the CLK rise of clock 10, where HOLD now falls, after one Newton attempt diverged
  (the nulling resistors' nodes past the model's vmax) and every retry started from it. Probes at ss_cold on
  copies of the decks equal to commit e27026c's: a 1 fC charge tolerance ran through at 1,272 iterations a clock,
  an iteration limit of 40 stopped at the same place, and a voltage tolerance (vntol) of 10 uV ran through at
  1,036, with every decision right and the first CMP rise at the end of p1 of clock 19. The test-mode benches
  now take vntol = 10 uV, a hundredth of the smallest input the latch must decide. At tt and ff_hot the same
  probe took 956 and 973 iterations a clock, with the first CMP rise at clock 20 and no wrong decision. Against
  the landed 2,101, 1,925 and 1,932 that is 49 to 50 % of the iterations.
- On the redrawn integrators (CI run of 93c00d2) the oscillation bench stopped at ff_hot on "timestep too
  small" at 621.11 us, 2 ns after the CLK fall of clock 79. A rerun that saved every node from 620.5 us showed
  the comparator's clock CKC and its buffers halfway through their 1.1 V rise at the last accepted point, before
  the guard's latch window opens 10 ns after the CLK fall. Dropping the OTA's shorted dummy transistors from the
  reduced netlist stopped at the same instant. A copy of the deck with a 1 fC charge tolerance ran through with
  eight periods of 35 clocks and code 280 (29 minutes, four other runs on the cores), so the test-mode benches now
  take 1 fC, the setting that also carried the start from rest at ss_cold with +10 mV past its stop.
- The 40-clock probe at ss_cold on the redrawn integrators, side by side with 8befda5 (the last commit with the
  former drawing) on one machine: at 10 fC, 1,088 Newton iterations and 3.98 s of CPU a clock against 1,036 and
  3.89 s (commit 93c00d2); with 1 fC (commit 6206168), 1,312 iterations and 3.93 s against 1,036 and 3.29 s,
  27 % more iterations and 19 % more CPU than the former drawing at 10 fC. The reduced extraction holds 7.9 pF of
  wiring in INT1 against 9.7 pF, and the same 158 and 64 transistors once the shorted dummies are dropped.

Capacitor arrays
----------------

- Each integrator's units sit in a cell of their own (layout/array.py), drawn from a character map in the
  script: int_bp_array holds a core of 16 by 13 sites and int_lp_array 12 by 11, each inside a ring of dummy
  units, on a pitch of 10.0 um by 11.3 um. The n half is the p half mirrored, C2p and C2n (C4p and C4n)
  alternate along every row of the integrating capacitor, and the branches fill the rows between them, at most
  two branches a row. The 25 (INT1) and 8 (INT2) units a side of the programmable corner's banks have sites in
  the map already and are drawn as dummies until then. The script fails when a unit of the netlist has no site
  or a site has no unit. The cells are 186.3 by 168.7 um (INT1) and 139.3 by 146.1 um (INT2).
- Every branch's centroid lies within 0.31 um of its integrating capacitor's on each side (0.25 um for Cin, C1
  and C3, 0.31 um for CQa and CQb), and so do the reserved banks, except the single reserved CQa unit (4.7 um).
- Each unit's top plate leaves by a TopMetal1 tab into the row gap, drops through a Metal5 island to a Metal4
  strip that reaches down to a VSS track, and lands on its net's Metal3 track under the row. The bottom plate
  drops by stacked vias onto its track. Bottom-plate tracks lie below that VSS track and top-plate tracks
  above it, p then n mirrored, so every p track has the neighbours of its n twin. The tracks join Metal2
  trunks along the side edges, p nets on the left and n nets on the right, under the outer dummy columns.
- With the virtual-ground tracks 0.22 um from the VSS tracks on their sides, vgn carried 529 fF to VSS and
  702 fF in all (first cut of the cell, commit 22b8f01). Two empty tracks beside each virtual ground, one between top-plate
  tracks and 0.6 um between the quiet trunks brought vgn to 329 fF, and the four top plates that join it while
  it integrates (rip, r1n, rqan, rqbn) from 1,056 to 422 fF together.
- Wiring of the arrays alone (``signoff extract`` on a configuration of the two cells, capacitance only, commit
  6788a27). The figures include each unit's own plate-to-plate fringe (V1P to vgn 70 fF) and the coupling of
  neighbouring C2p and C2n plates (V1P to V1N 240 fF):

  ===== ====== ======= ======= ======
  cell  p net  p fF    n fF    n net
  ===== ====== ======= ======= ======
  INT1  vgn    328.7   328.7   vgp
  INT1  V1P    711.7   711.8   V1N
  INT1  rip    111.7   111.6   rin
  INT1  lip    234.6   234.7   lin
  INT1  r1p    121.9   121.9   r1n
  INT1  l1p    253.3   253.4   l1n
  INT1  rqap   60.6    60.6    rqan
  INT1  lqap   122.4   122.4   lqan
  INT1  rqbp   127.6   127.6   rqbn
  INT1  lqbp   257.4   257.4   lqbn
  INT2  wgn    322.5   322.5   wgp
  INT2  V2P    683.7   683.8   V2N
  INT2  r3p    103.0   103.0   r3n
  INT2  l3p    192.7   192.8   l3n
  ===== ====== ======= ======= ======

- From the couplings of each top plate to its own and to the opposite bottom plate, the extracted ratios
  differ from the unit counts by +0.10 to +0.20 %. The step bench has not been run on the arrays.

Drawn integrators
-----------------

The integrators are drawn by layout/integrators.py from explicit placements around three drawn cells: the
capacitor array in the middle (layout/array.py), the OTA core below it and the CMFB below the OTA
(layout/ota.py). A switch column on each side of the array holds that side's switches, the n column a mirror
image of the p column. The script reads the schematics with layout/netlist.py and stops when a device is
missing, left undrawn or drawn twice, or when a sub-cell lacks a pin it expects. The figures below come from the
layout of commit e306f74 (signoff integrators configuration: DRC, LVS and extraction) unless another commit is
named.

======= ================= ================= ================= ====================================
cell    array (um)        OTA core (um)     CMFB (um)         cell (um)
======= ================= ================= ================= ====================================
int_bp  186.3 x 168.7     172 x 69.6        128.6 x 17.2      258.3 x 311.3, 0.080 mm2
int_lp  139.3 x 146.1     172 x 69.6        128.6 x 17.2      199.4 x 263.9, 0.053 mm2
======= ================= ================= ================= ====================================

- A column holds, from its outer edge inwards: the phase and logic trunks (Metal2, 0.42 um pitch), a VSS trunk,
  the signal trunks (VCM, the integrator's output, its inputs and references), the 2 um VSS rail on a substrate
  tie strip, the NMOS switches, the PMOS switches in an NWell with the 2 um VDD rail on a well tie strip, and one
  Metal2 riser a net out to the array's edge trunks. The risers start over the VDD rail's inner half, so the
  rail's two ends reach the VDD ring by a via stack on its outer half, and every array entry keeps clear of
  those ends. Each switch has a row of 4.8 um, its gates leave outwards on Metal3 and its plate inwards. The rows start at the array's lower edge, and 8 rows (int_bp) and 2 rows
  (int_lp) are left free for the select and park switches of the programmable corner.
- The top-plate switches sit in the column of the virtual ground they close on, so the crossed branches (C1,
  CQa and CQb in INT1, C3 in INT2) take their top plate across below the array, in mirrored pairs with a VSS
  line between the pairs. Each virtual ground is one Metal4 riser from its switches and the array's trunk down
  to one Metal4 line into the OTA's input, with Metal4 VSS on both sides. LOADG and LOADGATE are joined by one
  wire just above the OTA's edge, between the two inputs.
- The phases run in the columns' outer trunks, in a bus of Metal3 tracks above the array with the test logic's
  row above it, and in a second bus below the CMFB for its own phases. No phase, test or logic line crosses a
  virtual ground, a top plate, LOADG or the array. VREFP and VREFN have a VSS track on both sides in the bus.
- VSS (Metal1 over a substrate tie ring) and VDD (Metal2) run round each cell 2 um wide. The column rails and the
  sub-cells' rails are tied to the rings at both ends, and the test logic's VSS goes up by its own Metal1 line
  to the block's VSS pin. With the worst sheet resistances of the kit's extraction rules (Metal1 135, Metal2 103
  mOhm a square), the longest supply path, from the VDD pin round the ring to the OTA's rail, is about 10 Ohm,
  which drops 0.1 mV at 10 uA. This is a hand estimate, because the extraction is capacitance only.
- The p/n comparison of the extraction (layout/pn_wiring.py) puts every pair of switch, plate, reference and
  output nets within 1.14 % (V2P 806.2 fF against V2N 815.4 fF in INT2). The virtual grounds carry 386.4 and
  386.3 fF (INT1) and 362.5 fF each (INT2). The test logic's tcp and tcn share one track height, each between
  its own two neighbouring cells, and carry 2.80 and 2.71 fF (3.3 %). ZP and ZN inside the OTA core, 69.1
  against 79.7 fF at first, are balanced in the OTA core itself (section "Drawn OTA and CMFB"). The largest
  coupling from a switching net onto an analog net was 1.9 fF (P2 to VCM) on the layout of 51447af, and was not
  measured again.
- int_lp meets its 0.06 mm2 goal (199.4 by 263.9 um, its width set by the OTA core). int_bp misses 0.07 mm2,
  at 0.080 mm2. The attempts so far are listed below.
- In the CI run of 6206168 the step row held on this drawing at every corner, with every branch between
  -0.046 % (CQb at tt) and +0.608 % (CQa at ff_hot), against -0.82 to -0.05 % on the former drawing; the
  couplings of each unit's top plate read as +0.10 to +0.20 % of a branch in the array's own extraction. The
  whole-circuit benches met every row there (README), with the oscillation bench at ff_hot after the change of
  the test-mode charge tolerance (simulator settings).

Area of int_bp, attempt by attempt (each passes DRC, LVS and extraction in the signoff integrators
configuration and our own wide-metal and LU.b rules on both cells):

======= ======== ===================== ==================================================================
attempt commit   int_bp                what limited it
======= ======== ===================== ==================================================================
0       51447af  265.7 x 311.7, 0.0828 starting point, 32.9 um a column
1       8c28cfd  262.9 x 311.3, 0.0818 risers 1.4 um closer to the switches, one track fewer above the
                                       array; the risers still had to clear the VDD rail's ends
2       e306f74  258.3 x 311.3, 0.0804 risers over the VDD rail; the column (29.2 um) is now its trunks,
                                       switches and risers side by side
======= ======== ===================== ==================================================================

- A column of attempt 2 holds 16 phase and logic trunks with their VSS trunk (7.8 um), six signal trunks
  (5.1 um), the switches with their two rails (7.3 um) and 14 risers (9.0 um). None of these can go
  without another layer over the switches.
- The goal cannot be met with these sub-cells in this floorplan. The array, OTA core and CMFB stacked take
  255.5 um of height, and with the rings, the two buses, the crossing top plates and the logic row the cell is
  311.3 um tall. At that height 0.07 mm2 allows 224.9 um of width, which leaves 19.3 um a side beside the array
  for a column and the rings, against 29.2 + 5.6 um now.
- The CMFB does not fit beside the OTA core. It is 128.6 um wide against about 43 um a side left by the core, and
  turned by 90 degrees it would no longer be mirror-symmetric about the cell's axis.
- Not tried: the logic row and phase bus in the columns' unused height (about 29 um above each column
  in INT1), which would save at most the 28.6 um above the array (0.073 mm2 at the present width).

Failures met while drawing them:

- The first LVS of int_bp found TEST shorted to two logic outputs. The vias of a NOR2's B input and of its Y
  output sat 0.06 um apart, so their Metal2 stubs merged. Each pin's via now sits on the pin's own Metal1 where
  every stub of the row keeps 0.42 um from the others.
- With the switch rows hung from the array's upper edge, INT2's virtual grounds ran down most of the array's
  side. The rows now start at its lower edge, which took wgn from 447.5 to 423.9 fF on the same array.
- The crossing top plates in one stack left rqbp beside the array and rqbn between two other plates, 5.7 %
  apart. VREFN lay beside the first phase track (20 fF to sn) and carried 19 % more wiring than VREFP. The pairs
  between VSS lines, and the VSS tracks round the references, bring both within 0.5 %.
- With tcp and tcn on neighbouring tracks above the array, tcp carried 2.87 fF and tcn 2.56 fF (11 %), because
  the stubs down to the lower track are longer. Both now share one height, each between its own two cells.
- In the CI run of 93c00d2 the planted fault branches_at_estimate (10 units of Cin, C1 and C3) failed to build,
  because the array script found 10 units in the netlist and 9 sites in the map, and a fault whose build fails
  is no catch. The patch now also gives each tenth unit a reserved site of the map, as a designer who changed
  the counts would, so the copy builds and function_tt catches it.

The notes below concern the first drawing, a row placer with a channel router, which this one replaces.

- Both integrators are drawn by one klayout.db script from their circuit files, so the layout follows the device
  sizes there. With the top-plate and virtual-ground tracks at the 0.8 um pitch of the other nets, the extracted
  CQa ratio read +1.65 % at tt (earlier OTA), because coupling from a driven net onto a top plate acts as an
  extra branch. Those tracks now run at a 2.4 um pitch behind a VSS track, which gave -0.25 to +0.07 % for every
  branch at all three corners on the earlier OTA (step bench, extraction, wire loads removed from a copy of the
  schematics).
- With the redesigned OTA the step bench gave CQa +13 to +20 %, CQb -3.5 %, C1 -1.2 to -1.7 % and C3 +0.9 to
  +1.4 % on the extraction (CI run of b70b276). The driven nets were routed in name order at a 0.8 um pitch, so
  the CMFB output cmo ran beside the bottom plate of C1 (88 fF) and VREFP (83 fF), vbn and cmo in INT2 beside
  the bottom plates of C3 (81 to 87 fF), and the CMFB bank plates beside each other, LOADG and logic nets (93 to
  112 fF). When C1 samples a differential step in p1, the output common mode of OTA1 moves by about 30 mV, and
  the layout's asymmetry turns that into -0.42 mV of V1 in the phase where CQ and the comparator sample it
  (extraction at tt, INT1 alone). The step fit read this as a smaller C1 jump and a larger decay.
- The high-impedance nets (IB, cmo, vbn, the bank plates that the CMFB switches between VBN and CMO, and every
  node inside the OTA) now run between a VSS and a VDD shield track in each channel, and their trunks between the
  VSS and VDD trunks. Their largest coupling to a switched net fell to 4 fF.
- The default sparse solver found no operating point for this extraction at ss_cold in the step bench, although
  the circuit is the same at DC, so that bench uses KLU. At ss_cold V1 still drifted by 0.2 to 0.5 mV a clock in
  clock 6 after the start from the .ic, which read as a CQb error of -1.2 %, so the first drives now come in
  clock 10.
- The step row then holds at every corner (extracted layout, step bench, commit 0e135d4):

  ======= ====== ====== ====== ====== ======
  corner  Cin %  C1 %   CQa %  CQb %  C3 %
  ======= ====== ====== ====== ====== ======
  tt      -0.27  -0.18  -0.59  -0.16  -0.30
  ss_cold -0.23  -0.16  -0.82  -0.29  -0.27
  ff_hot  -0.32  -0.21  -0.42  -0.05  -0.34
  ======= ====== ====== ====== ====== ======

- The whole-circuit benches simulate the extracted integrators. Magic writes every unit of an m= transistor and
  every dummy capacitor of the arrays as its own instance, 450 transistors for the two cells, so the response
  bench took 5.1 s of CPU a clock against 2.4 s on the schematics (20 clocks at tt). layout/reduce.py merges
  parallel units of one size between the same nets into one instance with m and drops the 118 dummies with both
  plates on VSS, which leaves 222 transistors and every wiring capacitance. The kit scales a transistor's
  mismatch by 1/sqrt(m W L), so one draw for m units has the spread of the units' mean. On the reduced extraction
  the response bench takes 2.85 s a clock over the same 20 clocks (more timepoints, from the wiring capacitance),
  and gives a gain step of -2.7437 dB at tt against -2.7435 dB on the full extraction and -2.7361 dB on the
  schematic.
- On that reduced extraction the oscillation bench at ss_cold stopped with "timestep too small" at clock 13.5
  under gear with 0.3 fC, in the CI run of commit 36db020, which was stopped there. The 2,700 couplings of the
  two cells, most of them below 1 fF (1,672 of 2,028 in int_bp, 276 fF in all), fill the matrix. Moved to VSS
  at both nets, with the couplings of 1 fF and more kept between their nets, the same 20 clocks ran through with
  every decision right at 11.2 s a clock, and with KLU at 9.8 s (12.7 s at 0.1 fC). The whole-circuit benches
  use that netlist with KLU. The step row is still checked on the whole extraction.
- In the CI run of commit b31d626 on that netlist the oscillation bench stopped with "timestep too small" at
  ff_hot (clock 25.5) and at ss_cold (clock 91.5), both as the comparator's clock starts to rise, before the
  latch has moved. A repeat of the ff_hot run with every node saved showed the kit resistor model warning that
  the terminals of resistors in the OTA's nulling branch and in the clock generator's delay had passed their
  voltage range just before the stop, so Newton's iteration diverged at that edge. Gear with 1 fC had stopped
  the same way on the schematic at ss_cold. The cause inside the iteration is not found, and the test rows stay
  open at those corners.
- On the netlist of commit 550eb94 (new routing, decision store with 150 fF) the oscillation bench at ss_cold
  stopped with "timestep too small" at 168.026 us (clock 21.5, 58 ns after the CLK fall), as the inverter of the
  comparator's window delay switched on its slow RC input (the delay node at 0.50 V, the inverter's output at
  0.06 V at the last accepted point). Saving 34 more nodes, allowing 100 Newton iterations a step instead of 10,
  and a 0.1 fC charge tolerance each stopped at the same instant after the same timepoints, so the iteration
  fails at every step size there and ngspice names no node: a device's own convergence test never passes.
  With gmin of 1e-10 S, or 1 GOhm from every node to ground instead of 1 TOhm, the same 23 clocks ran through.
  Neither is adopted: 1 GOhm draws 0.3 nA from the CMFB's CMO node, which banks of 50 fF refresh twice a clock,
  some 20 mV of common-mode error; gmin puts tens of pA through every switch junction on the bank plates and
  virtual grounds; and one run each shows no more than a moved trajectory.
- At tt the same run went through with eight periods of 35 clocks and code 280, but the period measurement
  refused the record, because ngspice had written one timepoint twice (clock 270.001). The measurement now
  takes a repeated timepoint once and still fails on time that runs backwards.
- On the extracted integrators the start-up bench missed its row at tt and ff_hot (CI run of b31d626): the output
  common modes settled 11 to 23 mV above VCM (tt at 299 us: V2 11.3 mV, V1 14.7 mV; ff_hot: V2 18.4 mV, V1
  23.5 mV) against the 10 mV band, where the schematic settled within 49 us at every corner. Three causes, found
  by start-up runs at tt on copies of the extraction with parts of its wiring removed and on the schematic with
  capacitors added:

  - The switched-capacitor CMFB holds the bank's charge C(VCM - VBN), so at balance the output common mode is
    VCM + (1 + Cp/C)(VCMO - VBN), where Cp is the wiring on a bank plate on the CMO side and VCMO is the control
    voltage that the OTA needs. A DC sweep of the OTA alone with its outputs held at VCM put VCMO above VBN by
    1.36, 2.86 and 4.47 mV at ss_cold, tt and ff_hot: xm5 runs at the output's Vsd (0.54 to 0.66 V), its
    mirror diode xm12 at 0.28 to 0.45 V, so xm5 gives more current than five units of the reference. With the
    bias diode's drain held at VCM the offset did not move, which rules out that diode's Vds.
  - The bank plates' tracks and trunks ran in name order, so a plate of one bank lay beside a plate of the
    other for the length of a trunk (95 fF). Such a coupling swaps its voltage every phase and counts twice.
    Each bank plate carried about 220 fF of wiring against its 50 fF. On the schematic, 100 fF from each bank
    plate to VSS moved V2 from 3.5 to 8.2 mV, and 50 fF between the banks to 8.0 mV.
  - In name order a clock or test-logic net lay beside a driven analog net of int_bp for the length of a trunk:
    V1N beside P2E (47 fF), V1P beside p2qb (24 fF), a CQb plate beside p1eq (56 fF), a CMFB top plate beside
    srp (35 fF). These kept V1 about 8 mV above V2.

  Fixes: xm7 and xm8 are 5 % wider than five bias units, which puts VCMO within 1.4 mV of VBN at the three
  corners (-1.37, -0.05 and +1.39 mV in the same sweep). The bank plates' tracks and trunks sit on either side of
  IB, CMO and VBN, one bank each, at the 2.4 um pitch, which leaves under 0.5 fF between the banks and about
  90 fF on each plate. The clocks and logic nets are routed after the driven analog nets, an empty track apart,
  which leaves under 8 fF between any analog net and a switching net. The start-up row then holds at every
  corner on the extraction (start-up bench, one run a corner with ``signoff sim ... --samples 0``): settled at
  53.2 us at tt (V1 4.5 mV, V2 0.1 mV at 300 us), 41.5 us at ss_cold (1.1, -3.2 mV) and 53.3 us at ff_hot (8.2,
  2.7 mV). The cells grew to 0.443 mm2 (int_bp) and 0.285 mm2 (int_lp).
- In the CI run of 1817198 the planted fault branches_at_estimate failed to build: the kit's PCell library writes
  each preprocessed module to a fixed file name in the temporary folder and deletes it after loading, so the two
  fault copies drawing their layout at once deleted each other's file. Each KLayout run of ours now gets its own
  temporary folder under build/.
- The kit's DRC deck does not hold the wide-metal spacing rules (a planted 0.22 um Metal5 gap passes it), so our
  own layout/rules.py is the only check of them.

Drawn OTA and CMFB
------------------

The OTA core and its CMFB are drawn as cells of their own by layout/ota.py (``make ota-cells``), so that the
stability bench can simulate their extraction (signoff/ota.toml). The script reads circuit/ota.sp and
circuit/cmfb.sp and stops when a device is missing, drawn twice or left undrawn. Each transistor group is one
kit PCell with ng fingers whose gates and diffusion strips are wired net by net: source and drain tracks on
Metal2 below the row, gate tracks above it, Metal3 columns between rows. Before the cells are written, the
script checks its own shapes for two nets closer than the metal space.

========= ============= ==============================================================================
cell      size (um)     floorplan
========= ============= ==============================================================================
ota_core  172 x 69.6    lower band: the input pair as a cross-quad in the middle (two 12 um fingers a
                        device, xm2 xm1 below and xm1 xm2 above, a dummy at each end); the tail (two rows
                        of eight xm9a/xm9b units a side) and the sinks xm7/xm8 (AABBA and BAABB) mirrored
                        beside it; the sense pair with xm15 and the bias units right of it; the nulling
                        resistors at the outer edges. Middle band: xm5/xm6 ABBAA, xm12, BBAAB in the
                        middle, xm16 to xm18 on the right. Upper band: the loads xm3/xm4 in two rows of
                        32 (AABB and BBAA). Every group has its own tie ring.
cmfb      128.6 x 17.2  one band mirrored about the middle: the p-side capacitors, the NMOS and then the
                        PMOS halves of the p-side switches, and the same for the n side
========= ============= ==============================================================================

Pins are on Metal3 at the edges named below (x from the cell's axis, in um), and VDD and VSS are 2 um Metal2
rails along the top and bottom with a pin at each end.

======== ====== ===========================================================================
cell     edge   pins
======== ====== ===========================================================================
ota_core top    OUTP -10, INN -2.0, LOADG -0.4, LOADGATE +0.4, INP +2.0, OUTN +10
ota_core bottom CMO +0.4, VBN +1.2, IB +2.0
cmfb     top    CMO +0.4, VBN +1.2
cmfb     bottom P1 -2.0, P2 -1.2, VCM -0.4, P1B +2.0, P2B +2.8
cmfb     sides  OUTP on the left and OUTN on the right, on Metal2
======== ====== ===========================================================================

- The Miller and output capacitors lie over the transistors, which the kit allows. The devices' wiring stays
  on Metal1 to Metal4 there, and Metal5 carries only the bottom plates.
- The tracks of the tail and sink rows run across the whole cell, over the pair's fingers, where the pair has no
  Metal2. The pair's gate and drain tracks sit above and below its fingers.
- The sense and bias circuits sit right of the pair, so X1 reaches the gate of xm13 through a second column on
  the right. X1 and X2 carry 115 and 117 fF of wiring, with 9 fF between them (extraction at tt).
- A dummy's gate is tied to its own source strip in Metal1, so that no row needs a gate track for its rail.
- The nulling resistors xrp and xrn are mirror images about the cell's axis, and so are their pins, the plate
  tabs and the columns to OUTP and OUTN. A VSS Metal4 plate of 3.6 x 46.5 um under the left edge of xcp, on the
  VSS strap, loads ZP as much as the sense and bias wiring under xcn loads ZN (see the failure note below).

The margins of the stability bench, the least of the four phase configurations at each corner, on the schematic
(``signoff sim signoff/biquad.toml stability --samples 0``, commit 9c40917) and on the extraction of both cells
(``signoff run signoff/ota.toml``, layout of commit b18ca4b):

======= ================= ================= =================
corner  differential deg  common mode deg   first stage deg
        schematic / drawn schematic / drawn schematic / drawn
======= ================= ================= =================
tt      81.5 / 79.6       91.6 / 90.1       70.7 / 68.3
ss_cold 91.6 / 89.5       96.3 / 94.2       73.9 / 71.3
ff_hot  71.1 / 69.5       86.6 / 85.1       67.6 / 65.3
======= ================= ================= =================

- The first LVS of the split tail found TAILS in two pieces: each tail row had its own TAILS track and nothing
  joined them. A TAILS column on each half joins the rows now.
- The extraction joins every ptap through the substrate, so LVS does not show a ring whose metal reaches no rail.
  Once the pair's VSS tracks stopped at its own ring, the script's wiring gave that ring no metal path to VSS. It now has four Metal1
  straps onto the VSS rail, and the loads' ring eight onto VDD.
- Via pads of 0.4 um on two neighbouring tracks at a 0.6 um pitch came 0.2 um apart, and two pads 0.6 um apart
  on one column left a 0.2 um notch (M3.b). A pad is now as tall as its track on the track's level and as narrow
  as its column on the column's level.
- The kit's PCell variants are written as plain cells named nmos, nmos$1 and so on, so two of our files read
  into one layout would have merged different cells of one name. The script writes them as static cells named
  after their parent (ota_core_nmos_1).
- With X1 and X2 on neighbouring tracks along the 151 um load rows, they coupled by 44 fF, and the second X1
  column up to the loads gave X1 27 fF more wiring than X2. A VDD track now runs between them there, and the
  second column ends at the second stage.
- ZP carried 69.1 fF and ZN 79.7 fF (-14 %) in both integrators, with the nulling resistors, their pins and the
  plate tabs already mirrored (only xrn's PCell was shifted rather than flipped, which moved its pins by
  0.04 um). The cause is what lies under each Miller capacitor's bottom plate, which is ZP or ZN. xcn covers
  the sense and bias circuits, xm16 to xm18 in their NWell and the Metal2 and Metal3 wiring of SENSED, LOADG,
  REFX and the second X1 column, which together load ZN by about 11 fF more than the pair, the tail and the
  sinks load ZP under xcp. These circuits cannot move under the other plate, and a Metal4 shield under both
  plates would add about 300 fF to each node (a hand estimate from the 0.08 fF/um2 that a trial strip of
  Metal4 added to ZP). A VSS Metal4 plate of 3.6 x 46.5 um under the left edge of xcp, tied to the VSS strap,
  now adds the missing load to ZP, and xrn is drawn as the flipped image of xrp. The p/n comparison
  (``python3 layout/pn_wiring.py`` on the extraction of ``make build``, layout of commit b18ca4b) gives the
  figures below. Of the other pairs only X1/X2 (-1.39 % to -1.30 %) and V2P/V2N in int_lp moved, each by about
  0.1 fF and towards balance, and the stability margins moved by 0.1 deg at most. tcp and tcn in int_bp's test
  logic (2.87 against 2.56 fF) are still over 5 %.

  ============ ====================== ======================
  integrator   ZP / ZN fF, before     ZP / ZN fF, after
  ============ ====================== ======================
  int_bp       69.1 / 79.7 (-14.3 %)  78.7 / 79.7 (-1.3 %)
  int_lp       68.9 / 79.5 (-14.3 %)  78.4 / 79.5 (-1.4 %)
  ============ ====================== ======================

Model
-----

- The model's integrators are charge transfers with finite OTA gain and the Martin-Sedra settling factor of
  their integrating phase, and slew distortion is counted from the part of each step that slews. Its records
  (``make model-records``, typical OTA figures at tt in model/typical.py, run on commit c2e849b):

  - response: f0 = 4012.6 Hz and Q = 0.7007 against 4013.9 Hz and 0.7014 with ideal OTAs, and a gain step of
    -2.744 dB against -2.737 dB.
  - THD against swing at 2 kHz: with the typical slew of 0.43 V/us OTA2 does not slew below about 2.8 Vpp
    differential. At the budget's 0.05 V/us the continuous output reaches -73.6 dBc at 0.5 Vpp and -54.0 dBc at
    2 Vpp, while the samples that the ADC takes stay below -110 dBc up to 2 Vpp.
  - noise: 110.6 uVrms from 100 Hz to 4 kHz at the ADC (kT/C 73.8, OTA thermal 78.9, flicker 23.4), against
    110.8 uVrms from the noise bench at tt.

- The slew harmonic in "Distortion Induced by Opamp Finite Slew Rate" of the reference lecture has 8 where the
  DFT of a held sine whose every step ends in a slew ramp gives 16, with Vo the amplitude. The model keeps 16,
  and a test holds it to that DFT. The architecture's 0.012 V/us for -65 dBc follows from the lecture's
  expression; by the model's count it is about 0.023 V/us, still inside the 0.05 V/us budget.
- The model bench characterises each OTA in its integrating phase (DC gain and GBW from the loaded OTA's .ac,
  the feedback factor as loop gain over OTA gain at 10 kHz, which holds the OTA's input capacitance, and slew as
  the slower edge of a 0.5 V differential output step) and compares the model's 4 kHz gain with its own 4 kHz
  run of the whole circuit, a window of one tone period after 48 clocks. The ideal model settles within 0.003 dB
  of its steady state by then. Outside CI it gave 0.011, 0.008 and 0.012 dB at tt, ss_cold and ff_hot (commit
  7ce156f); the row is held at tt.
- With only the OTA and CMFB listed as its cells, as the noise bench lists them, the model bench's netlist held
  no integrator, clock generator or bias, so its 4 kHz run could not be built. The bench lists every leaf block,
  takes the integrators' reduced extraction from the netlist and biquad from circuit/biquad.sp, and fails when
  the netlist defines biquad itself.
- The model's first slew figure (0.37 V/us) came from an older characterisation deck that still held the first
  capacitor ratios (C2 = 51 and C3 = 10 units against the drawn 49 and 9). The model now takes 0.43 V/us from the
  model bench at tt, and that deck is removed.
