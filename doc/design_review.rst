Design review findings
======================

The plan was reviewed before design work, and a second review of the plan added the cases S1 to
S3. The review of the first cut, made from its netlists, one frame's waveforms and its sign-off
report, added R8 to R10. Each finding is listed with its failing case, its severity, the fix, and the test or run that
covers it. Every covering test and run named here is built, and the figures quoted are from
CI's sign-off run unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain transmission gate near mid-supply at the slow corner (ss, 1.7 V, -20 C, 0.95 V
       input) has both devices near cut-off, so the sampler lags a near-Nyquist input by about
       20 LSB in a band that the DC linearity bench cannot see. The tap and MID switches share
       the problem.
     - high
     - Sampler, tap and MID switches use low-threshold devices with gates swung from VSSA to
       VDDA. The sampler's and the MID switch's bodies follow the driven side while the switch
       is on (see S1), and the tap switches' wells sit at the rails.
     - ``model_sndr``: the model's sampler run sweeps R_on(V) from 0.35 to 1.35 V at each corner
       and sample (at most 567 Ohm, at slow) and the model tracks the -1 dBFS sine through
       1 kOhm plus R_on(V) over the 2 us track phase. The planted fault
       ``standard_threshold_sampler`` puts standard-threshold devices back in the sampler. In
       CI's fault run its R_on then reaches 7.7 to 8.9 kOhm at slow, and the model's SNDR falls
       to 47.1 to 48.3 dB over the 10 samples, against the row's 55 dB (59.8 dB at worst at
       typical and fast). The block bench ``benches/blocks/sampler_ron.sp`` gave at most 604 Ohm over
       the corners and crossings (Corner crossings).
   * - R2
     - The test bank's MID switch had no gate drive, so the bank floated, shrank every step by
       about 2% (4 LSB DNL with missing codes) and did not return to MID after a test frame.
     - high
     - ``revtap_drivers`` has VDDA and VSSA, decodes MID on VDDA in both polarities and drives a
       low-threshold transmission gate.
     - ``test_step`` at every corner, two test frames back to back, judging the second and
       printing B - A and A - C. The model's settling run gives the bank's differential time
       constant (0.31, 0.45 and 0.18 ns at typical, slow and fast), which the model applies to
       every top-plate step, and prints the common-mode one (49, 60 and 39 ns).
       ``model_dnl`` is 0.14 LSB at worst over 30 model runs.
   * - R3
     - About 60 transistor runs of about 5 minutes each would take CI past its time on a
       two-core machine.
     - high
     - Each run saves only the nodes its measures need, with a 25 ns maximum step and device
       bypass. Planted faults aim at short benches only.
     - ``.ci/run`` prints its wall time and the ngspice time of every run, and the README
       records both. In the last clean-clone run, each linearity run took 75 to 80 s of ngspice
       time with eight runs sharing the machine, each model run 10 to 14 s of wall time (60
       runs, with the planted fault's), and the whole of CI took 531 s.
   * - R4
     - CMP sense inverted across a buffer converts +0.376 V to code 0.
     - medium
     - CMP is high when TOPP is above TOPN, in the core, the logic and through a non-inverting
       kit buffer (``sky130_fd_sc_hd__buf_1``).
     - ``function_typical`` and ``function_corners`` (linearity bench), and ``logic_bench``,
       whose converter model drives CMP high when the held input is above the DAC's level. A copy
       of the RTL with CMP inverted, run once outside CI, failed the logic bench.
   * - R5
     - At V_in = +0.93 V code A is 1018, bank-up saturates at 1023 and the step reads 17.
     - medium
     - The step is valid only for code A from 12 to 1011. The test-step measurement rejects any
       other frame.
     - ``test_step`` near +5 mV, across the MSB transition. The pytest case
       ``test_step_rejects_code_a_outside_the_window`` and the saturated log case.
   * - R6
     - At the fast corner the differential injection is 1.4 to 2.4 codes at full scale, so the
       original injection budget cannot be met, although 90% of it is a gain term.
     - low
     - Budget restated as residue after a line fit of at most 0.25 LSB, gain part reported.
     - The model's sampler run measures the injection at -1, 0 and +1 V at each corner and
       sample and prints both parts: a gain of 2.8 to 7.6 LSB over the full range and a residue
       after the line of at most 0.018 LSB (fast). The model applies the parabola through the
       three points. ``benches/sampler_hold.sp`` prints the same three points at every corner.
   * - R7
     - A sampler R_on varying by 400 Ohm on 6.4 pF gives a third harmonic of -68 dBc, so the SFDR
       stretch row misses by 4 dB.
     - medium
     - Budget C_side x (R_on,max - R_on,min) of at most 2.5 ns, aim 1.6 ns. The model applies
       R_on(V) to the moving input.
     - ``model_sfdr_stretch`` and ``model_sndr``. The model's sampler run gives a spread
       C_side x (R_on,max - R_on,min) of at most 1.31 ns (slow), and the lowest SFDR of the 30
       model runs is 76.2 dB (slow), so the stretch row is met. ``benches/blocks/sampler_ron.sp``
       prints the same spread (at most 1.25 ns over the crossings).
   * - S1
     - A body tied to the driven side for good becomes a forward-biased junction while the
       switch is off: with k = 0 the off T1 switch sees BEP at 1.35 V against its n-well at
       0.60 V, and the sampler's p-well at 1.35 V discharges a held top plate at 0.85 V.
     - high
     - Each well is switched: to the driven side while the switch is on, to VSSA (p-well) or
       VDDA (n-well) while it is off. Used in the sampler and the bank's MID switch. The tap
       switches' wells sit at the rails, which are never forward biased either.
     - ``hold_droop``, a row of the project's own configuration on ``benches/sampler_hold.sp``:
       a top plate held for 10.5 us (42 cycles) with the input at full scale must droop by at
       most 0.25 LSB at every corner. At ff, 1.9 V and 85 C it droops by 0.0013 mV in CI's
       run, where the same deck on a first cut with the bodies tied to the input, run by hand
       at that corner, drooped by 113 mV. The vertical bipolars are not modelled.
   * - S2
     - With BEP and BEN crossed every code ends in binary 11, yet the eight linearity inputs
       fit a line within 1.24 LSB, the test step is still 24 and the extension settles, so
       every locked row passes with three codes in four missing.
     - high
     - A row of the project's own configuration, ``consecutive_codes``: eight inputs one LSB
       apart across codes 508 to 515, and so across a bit-2 boundary, must give eight
       consecutive codes at every corner.
     - ``lsb_steps`` bench and its row. The planted fault ``crossed_extension`` crosses the two
       nets in a copy of the top netlist and must fail that row, and did at all three corners
       (codes 511 and 515 only). On the same copy the linearity inputs gave codes that all end
       in binary 11 with a fit error of 1.86 LSB at typical without mismatch. The 1.5 LSB row
       happens to catch that for the present parasitics, and 1.86 LSB lies inside the 2.5 LSB
       limit of the mismatch row, whose samples were not run on the crossed copy.
   * - S3
     - A chip with an open bit-2 capacitor and an open extension unit passes the tester, since
       codes B and C see inputs 24 LSB apart (a multiple of 8) and the dead bits read alike.
     - medium
     - The tester procedure must also hold B - A and A - C to 12 within tolerance, and ask for
       all eight patterns of DOUT[2:0] in similar shares over a slow, coarse input sweep.
     - The tester procedure for the TEST pin judges B - A and A - C each within
       12 +/- 1.5 as well as B - C, and asks for each DOUT[2:0] pattern in 9.5% to 15.5% of the
       frames of a slow sweep over about 870 codes. ``test_step`` prints B - A and A - C
       (12 and 12 at every corner).
   * - R8
     - The first cut's string drew 9.6 uA, 9.6 of the macro's 12.2 uW at typical, where the taps
       only have to settle one unit within 12 mV before the strobe.
     - low
     - The string is 16 units of 0.35 um res_high_po, 34 um long (about 35 kOhm each), with a
       dummy unit at each end. ``power`` prints the string current as ``string_ua``.
       ``extension_settling`` judges BEP and BEN against their tap's quiet level 1 ns before
       the clock edge that moved the code, and prints the tap's own drift.
     - ``power`` at typical and the project's row ``string_current`` (at most 2 uA: 1.80 uA,
       and 4.81 uW in all, with the extracted core), ``extension_settling``
       at slow, -20 and 85 C (1.87 and 1.21 mV, almost all of it MID still recovering),
       ``consecutive_codes`` and ``test_step`` at every corner. Figures from CI's run, named
       in the README.
   * - R9
     - The block benches named the kit by an absolute path and ran only by hand, and the drivers
       bench fed MID from a 100 kOhm stand-in, so its bank time constant was wrong for the new
       string.
     - low
     - The block benches are plain decks in ``benches/crossings.toml``, run by ``signoff sim``
       with the kit, corner and cells of the command. The drivers bench takes MID from the
       core's own string and prints the bank's differential and common-mode time constants.
     - ``make crossings`` (Corner crossings). The differential bank time constant is 0.18 to
       0.49 ns at every corner and crossing. The common-mode one is 33.5 to 63.5 ns, over the
       drivers' budget of 25 ns that was written for the first cut's string, and leaves the
       bank plates 0.13 to 1.54 mV from MID 100 ns after a DAC edge (budget 0.195 mV), in
       common mode. The top-plate difference is within 0.063 mV by then at every corner. The
       model's settling run takes the bank's time constants from the same circuit at every
       corner and sample.
       ``test_step`` shows the bank back on MID at the end of the track phase
       (B - A = A - C = 12 at every corner).
   * - R10
     - Top-plate sampling with 1 V references gives a full scale of 2 V x 256/(262 + C_p),
       about +/-0.94 V, not +/-1.0 V, and no arrangement of this architecture reaches +/-1.0 V.
     - low
     - The README states the full scale and gain at each corner from the linearity bench,
       untrimmed. An input beyond full scale gives code 0 or 1023, since every trial decides
       the same way. The drawn core adds no measurable C_p: the linearity bench at typical gives
       545.3 codes a volt both on the schematic core and on the extracted one. The model's
       arrays run measures C_p as 9.17, 7.77 and 10.92 units at typical, slow and fast, and the
       agreement bench confirms it to 0.002 LSB on the bank's step. The rest of the gain is the
       sampler's injection gain, about +0.5% at typical.
     - ``function_typical`` and ``function_corners`` (linearity bench), and the overrange
       cases of ``logic_bench``, in which inputs beyond either end of the range must give 0 and
       1023 and test frames that clamp must give the clamped codes.

Wells of the tap switches
-------------------------

The tap switches load one unit each, so their wells sit at the rails (p-well on VSSA, n-well on
VDDA) and no well is switched in the core. Rail wells are never forward biased, so S1 holds
without switched wells, and the core layout needs no deep n-well. The cost is body effect on
the switches to MID and T3 at slow and -20 C. In CI's run with the extracted core,
``extension_settling`` gives 1.87 mV at slow and -20 C against its 12 mV limit, and ``consecutive_codes`` holds at
every corner and crossing. The sampler and the bank's MID switch keep their switched wells.
