Design review findings
======================

The plan was reviewed before design work, and a second review of the plan added the cases S1 to
S3. The review of the first cut, made from its netlists, one frame's waveforms and its sign-off
report, added R8 to R10. The review of the finished converter and of the input PGA's plan added
R11 and P1 to P6, and the review of the PGA and of the plan for the first frames added R12 to R15
and D1 to D4, with a lesser finding on a change of the PGA's pins inside a frame. The same review
of the plan for the drawn blocks added D5 and a lesser finding, and the drawn blocks add M1 to M3
for their matching. The review of the drawn arrays, sampler and drivers added R16 to R19, and the
drawn PGA adds M4. Each finding is listed with its failing case, its severity, the fix, and the test or run that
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
       and sample and the model tracks the -1 dBFS sine through 1 kOhm plus R_on(V) over the
       2 us track phase. ``sampler_on_resistance``, a row of the project's own on the drawn
       sampler, holds R_on to the sampler's 1 kOhm budget over the same range at every corner
       (425, 577 and 395 Ohm at typical, slow and fast with ``signoff sim``). The planted fault
       ``standard_threshold_sampler`` draws the sampler's switches and well switches as
       standard-threshold devices in a copy of its layout script and must fail that row. In CI's
       fault run of revision bc157ea it read 1651 and 7313 Ohm at typical and slow (849 Ohm at
       fast), and on the same copy, by hand, the model's SNDR at slow fell to 48.3 to 48.6 dB over
       4 samples, against the 55 dB row. The
       fault was judged on ``model_sndr`` while the sampler was a schematic, where signoff reran
       the 30 model runs one after another (7.7 to 8.9 kOhm and 47.1 to 48.3 dB at slow in CI's
       run of revision 0208514). The block bench ``benches/blocks/sampler_ron.sp`` gave at most
       604 Ohm over the corners and crossings on the schematic sampler (Corner crossings).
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
       limit of the mismatch row, whose samples were not run on the crossed copy. The fault is
       now judged on ``final_residue``, one frame near 0 V whose top-plate difference after bit 0
       must stay within one LSB (1.83 mV), because signoff reruns a fault's row one run after
       another and ``lsb_steps`` took 170 s a run. In CI's fault run of revision bc157ea the
       crossed copy left 12.1 to 12.2 mV at every corner, against 0.88 to 0.91 mV without the
       fault (by hand, codes 511 and 512 read 511 and 515 in a two-frame deck). ``consecutive_codes`` still runs at every corner.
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
   * - R11
     - ``make typical`` on a fresh clone stopped with "there is no file
       build/layout/revtap_core.gds" for every row, because the target built the RTL but not the
       core's layout, which every bench simulates extracted. ``make bench`` and ``make signoff``
       shared the fault.
     - medium
     - ``typical``, ``bench`` and ``signoff`` depend on the layout as well as the RTL, and the
       layout is a file target that is rebuilt when its scripts change. ``make signoff`` runs
       both configurations.
     - ``make typical`` on a fresh clone, 173 s of wall time on a fresh clone of revision cf8d01f. It builds the RTL
       and the core's layout and runs the linearity bench at typical with its five mismatch
       samples (fit error 0.31 LSB, at most 0.61 LSB over the samples).
   * - P1
     - At 12 dB an amplifier of 60 dB and an always-on switch sized for 0 dB leave -0.91% of
       gain at the pins, and the res_high_po body mismatch (3.47 %·um) gives sigma 0.49% on the
       gain of 4, so a ±1% window fails often.
     - high
     - Branch switches are one, two or four copies of one transmission gate, in step with their
       branch's conductance, and one copy sits in series with R_f, so the switch drops cancel in
       the ratio. Open-loop gain above 80 dB. Gain judged at the pins within ±2% with mismatch.
     - ``pga_gain`` with 5 mismatch samples at every corner: gain error at most 0.45, 0.44 and
       0.47% at typical, slow and fast, output common mode within 9.5, 11.5 and 7.8 mV, and an
       open-loop gain of at least 83.1 dB over the swing, in CI's run of revision 0208514.
   * - P2
     - With the track load the Miller zero and the network's own lag leave about 55 degrees of
       phase margin at 0 dB.
     - medium
     - A nulling resistor in series with each Miller capacitor, and a second stage near 6 uA a
       side.
     - ``pga_phase_margin`` at every corner, three gains, both loops, track and hold loads:
       76.7, 80.5 and 73.4 degrees at typical, slow and fast in CI's run of revision 8429fa1,
       and 73.4 to 79.2 degrees at the five crossings (Corner crossings). The planted fault ``miller_capacitor_removed`` draws both Miller capacitors at 5 x 5
       um instead of 24.5 x 24.5 um and must fail the row. In CI's fault run of revision 9845730
       the smallest margin fell to -12.4, 0 and -27.3 degrees at typical, slow and fast (0 is a
       loop that never reached 0 dB).
   * - P3
     - A static PGA_EN keeps the PGA on between frames in a START mode, and cutting the string
       at one end pulls MID, the CMFB reference, to a rail.
     - high
     - Belongs to the START mode, which is not built yet. START will wake the string and the PGA
       48 cycles before track with the CMFB reference kept defined.
     - Not covered yet. The START mode and its row on the first frame after sleep are not built.
   * - P4
     - Eight inputs held for two frames at three gains, with mismatch, would take most of CI's 30
       minutes.
     - medium
     - Whole-converter runs through the PGA at 12 dB at every corner without mismatch, 0 and 6 dB
       at typical alone. Mismatch is left to the PGA's own DC bench and to the model.
     - ``.ci/run``'s wall time, recorded in the README: 1341 s on a clean clone of revision 9845730 (SIGNOFF PASS), and
       1962 s on revision 5d5aa07 with the PGA's rows at every corner and the power-up rows (row D1).
   * - P5
     - revtap_sar returned the code to the sampling pattern on the edge that raised SAMPLE, so
       10 to 40% of the return step reached the PGA.
     - medium
     - The code returns on the edge that starts the idle cycle (19, and 41 of a test frame), one
       cycle before SAMPLE rises.
     - ``logic_bench`` checks the DAC, EXT and bank outputs at the sampling pattern for the whole
       cycle before every rise of SAMPLE (292 rises), in normal and test frames. The committed RTL
       of the previous revision fails it 578 times. The flow was run again then (setup slack 21.35 ns,
       hold slack 0.217 ns, no violation) and again with the release synchronizer (row D3).
       ``pga_linearity`` with inputs up to full scale.
   * - P6
     - The kit's res_high_po model changes each instance by about -0.85%/V of the voltage across
       it, so R_f carrying 0.47 V at 12 dB bends the transfer.
     - medium
     - Every R is a series string of equal 25 kOhm units (R = 4, 2R = 8, 4R = R_f = 16 units),
       and no unit carries more than 30 mV at full scale.
     - ``pga_linearity`` at every corner, and the PGA's DC transfer curve in the model
       (``pga_sndr``). The kit's simulation models, which signoff and every bench load, leave the
       voltage coefficient out ("to be verified in the future" in their resistor file), so no
       bench sees this bend. The short units are kept for silicon, where it is measured.
   * - R12
     - Two clean-clone sign-offs of revision 8429fa1 elsewhere read 301 and 44 or 45 from the
       first two frames of ``linearity`` at slow, where runs here read 36 to 40 and 172 to 175.
     - high
     - Found in d_cosim, not in the converter: its record of the outputs it has sent starts as
       uninitialised memory, so a first rise that matches a stale 1 is never sent (Design
       failures). The cosim wrapper drives every output high and then low on the first clock
       edges inside the start-up reset. RST_N is released through two flip-flops, and power-up
       and reset are judged as a chip sees them.
     - A deck of ``pga_mode_change`` that read 292 at slow in its first frame reads 539 with the
       wrapper, with three bits seen held low by the stale record. ``first_frames`` (bench
       ``power_up``: four cases at every corner) and ``first_frames_mismatch`` (slow, 5 samples):
       0 LSB in every case at every corner and in all five samples, in CI's run of revision 0208514 (frame 4 within 14.7 to 27.9 LSB of the ideal code). ``first_frames_logic`` fails on any frame whose DOUT differs from the DAC and EXT
       code that ended its conversion: 0 at every corner.
   * - R13
     - With the kit's model checks on, slow sample 1 stopped on "Pclm = -0.00102 is not
       positive" in the PGA bias's pfet_01v8 of w=0.42 and l=20.
     - medium
     - Each start-up pull-up is two devices of l=10 in series, the same length in all.
     - ``make model_check``: the macro's operating point with the PGA off and at 12 dB, at
       typical, slow and fast with 10 mismatch samples each, every deck rerun with the model
       checks on. With l=20 every slow sample stopped. On revision e2d940f none of the 30 runs
       printed a model-check error. Warnings that the kit's own minimum-length cells share (Eta0
       negative, A2 above 1, Pdibl negative) remain. Run outside CI, in about 10 minutes with
       ``JOBS=8``.
   * - R14
     - Two copies shared each supply in ``pga_startup``, so a copy resting at zero current read
       half of a running one (10.8 uA at fast, above the 8 uA bar), and a node resting at 0 V
       counted as started at once.
     - medium
     - Each copy has its own supply and the smallest copy's current is judged. A bias node
       counts as started only at its running level above 0.3 V, and a node not running at the
       end is given the whole 30 us.
     - ``pga_startup_current`` at every corner: 12.49, 15.70 and 21.55 uA at slow, typical and fast, and at least 12.49 uA at the temperature ends, in CI's run of revision 0208514. The planted fault
       ``startup_wrong_rail`` moves the start-up device's drain from bias_p to bias_n, so every
       reference rests at zero current: in CI's fault run the smallest copy drew 0.0001 to 0.97 uA at the three corners against the row's 8 uA.
   * - R15
     - An idle PGA made ``linearity`` at slow take about a third longer (164 and 174 s against
       114 and 107 s with the PGA's outputs tied to MID).
     - medium
     - The cost lies in the PGA's transistors, each of which brings five internal nodes in the
       kit's models (2,700 equations against 1,891), and not in the resistor units, which the
       kit's simulation models make plain resistors (about a tenth of the PGA's cost per Newton
       iteration, counted with callgrind). The branch switches became one device of one, two or
       four fingers and the output parking one NMOS a side, 66 transistors to 48 in the network.
     - ``linearity`` at slow by hand, side by side: 155.7 and 164.7 s before, 151.7 and 146.0 s
       after, the same eight codes. Every PGA row held (gain error at most 0.47%, common mode
       within 8.5 mV, phase margin and start-up unchanged). The larger part of the cost stays,
       because it is the amplifier and bias.
   * - D1
     - The new rows push CI past 30 minutes.
     - medium
     - Four power-up cases at three corners and one case with 5 samples, each run ended at frame
       4's output. The PGA's model rows at every corner.
     - ``.ci/run``'s wall time, recorded in the README: 1962 s on revision 5d5aa07 (SIGNOFF
       PASS), 162 s over the 30-minute aim, after the PGA's DC transfer runs were cut from 30 to
       10 us of settling a point (2048 s before). About 500 s of it is the planted faults, which
       signoff runs after the rows at two or three runs at a time, so the rows themselves end near
       1450 s. A run of revision e45a4e6, documents apart the same, took 1738 s, inside the 30
       minutes, so CI sits close to its limit. With the arrays, sampler and drivers drawn, a run
       of revision 0e8a367 took 2341 s, because every converter deck got slower and signoff reran
       each fault's row one run after another (579 s of faults). The faults that reran
       ``lsb_steps`` and the model are now judged on ``final_residue`` and
       ``sampler_on_resistance``, the PGA's model rows share the model bench's block runs, and
       the blocks' configurations run during the faults: revision bc157ea took 1659 s (rows
       1533 s, faults 89 s).
   * - D2
     - A latch set with .ic at zero supply cannot act, so two latch cases would be one simulation.
     - medium
     - No latch parameter. The first decision overwrites the latch, and the power-up and
       mid-conversion reset cases stand as the guard.
     - ``first_frames``, cases 0 to 3.
   * - D3
     - RST_N released on a clock edge left the frame's phase to event order, and a row that
       reads DOUT alone cannot tell a logic fault from a wrong decision.
     - high
     - A two-flop release synchronizer in revtap_sar (assert at once, release on CLK). The
       benches release RST_N 60 ns from either edge and read each code on DVALID with the DAC
       and EXT state beside it.
     - ``logic_bench`` releases RST_N 0.5 and 0.9 ns before and after a rising edge and checks
       the whole first frame and the edge it starts on: 0 failures. A synchronizer of one
       flip-flop gave 12,610 failures and none gave 13,805. The flow was run again: setup slack 21.28 and 23.17 ns, hold slack 0.346 and 0.192 ns at slow and fast, no violation, 15.5 uW and 2870 um² of cells.
   * - D4
     - Power-up through the PGA was untested, and at slow the PGA needs most of the first track
       phase to start and settle.
     - high
     - A ``power_up`` case through the PGA at 12 dB near -0.175 V.
     - ``first_frames`` case 2 at every corner: the same code in all four frames at every corner (for example 136 at slow), and frame 4 within 27 LSB of the ideal code.
   * - Lesser
     - A change of PGA_EN or GAIN inside a frame was judged only in the middle of a conversion.
     - low
     - ``pga_mode_change`` raises PGA_EN and then GAIN 190 ns before a sample is taken, and the
       datasheet states that codes are valid from the second frame whose track phase starts
       after a change.
     - ``pga_mode_change``, with a 50 mV input, at every corner: 0 LSB at typical, slow and fast in CI's run of revision 0208514.
   * - D5
     - Two rows planned for the drawn blocks cannot see the layout. Extraction is capacitance
       only, so a DC R_on equals the schematic's for any layout that matches it, and a 100 ns
       settling window against time constants of 3 ns or less is moved by no extracted
       capacitance.
     - high
     - The sampler is judged by ``sampler_skew``, the P and N sides' time constants (side
       capacitance times R_on) within 2.5 ns of each other over 0.35 to 1.35 V, and the drivers by
       ``drivers_crosstalk``, what a switching bit couples onto a static bottom plate at the
       strobe, at most 0.05 LSB. Each is the own row of its block's configuration.
     - ``sampler_skew`` (``signoff/sampler.toml``): 0.26, 0.14 and 0.30 ns at typical, slow and
       fast. The planted fault ``sampler_one_finger_pmos`` draws the P side's PMOS switch as one
       finger of 4 um, and the row fails at every corner (4.0 to 7.5 ns in CI's fault run). A two-finger version of
       the fault read 1.80, 2.74 and 1.30 ns, so it was caught at slow only. ``drivers_crosstalk``
       (``signoff/drivers.toml``): 0.0024, 0.0047 and 0.0012 LSB. The planted fault
       ``drivers_source_via_missing`` leaves out the via that joins bit 6's N-side NMOS source
       to VREFN, and the row reads 78.5 LSB at every corner. Both faults also fail LVS, and the
       extracted netlist is simulated all the same.
   * - M1
     - The array's groups must keep their ratios to the carry. Without the common-centroid
       placement a gradient of the MIM's capacitance across the array would move B7 against B6
       to B0, and a bottom-plate wire run under or beside the top-plate wiring adds its
       coupling to one group only.
     - medium
     - Every group is point-symmetric about the array's centre (B0 and BE on the central row,
       either side of the centre), inside a ring of 70 dummy units on VSSA. The top plates are
       joined by one met4 strap a column and a spine above the array, and the bottom plates run
       in met2 channels between column pairs and in met3 buses below the array, never under
       TOP. The top and bottom rows extract about 0.1 fF more to TOP a unit than the inner
       rows, so their 12 units each are shared among B7, B6, B5 and B4 as 4, 5, 2 and 1.
     - ``cdac_carry`` (``signoff/cdac.toml``): the worst carry DNL is 0.046, 0.040 and 0.055 LSB
       at typical, slow and fast, against 0.15 LSB. The planted fault ``b7_bus_under_spine`` runs
       a B7 bar under the TOP spine, and 511 to 512 reads 1.35 to 1.87 LSB at every corner. No
       bench models a gradient, since the kit has no such model, so the placement's guard
       against one is not simulated.
   * - M2
     - The sampler's two sides must see the same wiring, or their injection and time constants
       differ and appear as an even-order error of the differential sample.
     - medium
     - Each pair's P and N sides are drawn by one procedure placed at x and at -x about the
       axis between them, the gate lines run on full-width met2 tracks fed at the axis, and TOPP
       and TOPN rise at mirrored places.
     - ``sampler_skew``: TOPP and TOPN extract within 0.1 fF of each other, and the skew comes
       from the shape of R_on over the input, not from the layout. The fault of D5 covers it.
   * - M3
     - The drivers of one bit must switch their P and N plates together, and a switching line must
       not run along a static plate.
     - medium
     - One slice a bit, abutted from bit 7 to bit 0, with the inverter, the P driver and the N
       driver side by side. VREFP and VREFN run along the slices on met3, and every plate leaves
       at the slice's edge that faces the arrays. The bank's decode and MID switches sit in a
       slice of their own at one end, with the MID NMOS in an isolated p-well whose deep n-well
       ring is tied to VDDA.
     - ``drivers_crosstalk``: the largest coupling between two outputs is 0.285 fF (BP0 to BN0),
       and the worst case is bit 7 against the bank plates, charge left on MID because the N side
       switches a little later than the P side. The fault of D5 covers it.
   * - R16
     - No planted fault in CI moved a figure of the model once ``standard_threshold_sampler`` was
       judged on ``sampler_on_resistance``, and a fault reruns every sample of its row, thirty
       runs of the model bench for ``model_dnl``.
     - high
     - The converter's model is a bench of its own again (``model``, the converter's block runs
       only, about 23 s a run by hand), and the PGA's model (``pga_model``) repeats those runs
       behind its own. The array's fault ``b7_bus_under_spine`` is judged a second time, as
       ``b7_bus_under_spine_model``, on ``model_dnl``.
     - ``b7_bus_under_spine_model``: on a patched copy, by hand, the model's DNL without mismatch
       read 1.59, 1.35 and 1.87 LSB at typical, slow and fast against 0.6 LSB. CI's fault run
       of it had not been reached when this was written.
   * - R17
     - A frame whose DVALID never comes could read as the frame before it: a failed ``meas``
       keeps its old value, and the decks built on ``eight_frames.spice`` read DOUT at fixed
       times without looking at DVALID.
     - high
     - Every deck that reads a code (``linearity``, ``lsb_steps``, ``test_step``,
       ``final_residue``, ``pga_linearity``, ``pga_mode_change``, ``power_up``) reads a frame only
       where DVALID is low 50 ns before its output cycle and high at the read, and prints its
       figures only when every frame was read. ``benches/measure.py`` fails a log that lacks a
       frame's code.
     - By hand at typical, on a copy whose logic wrapper holds DVALID low after the second
       frame: ``power_up`` printed none of ``first_frames_lsb``, ``frame4_error_lsb`` and
       ``logic_errors``, so the three rows were not measured, and ``lsb_steps`` failed in its
       post script, which found no code for frames 2 to 7. The unchanged ``power_up`` deck was
       voided there too, by signoff's rule on a failed measure that other lines use. pytest cases
       of logs with missing frames for ``linearity``, ``pga_linearity`` and ``test_step``.
   * - R18
     - ``benches/cdac_carry.py``, which computes the figure of ``cdac_carry``, had no tests.
     - medium
     - ``tests/test_cdac_carry.py`` with logs written by ``tests/cases/cdac_cases.py``.
     - An exact array gives no carry error, a large B7 shows at its own carry, a doubled group
       and two swapped groups are seen, and a missing, garbled, NaN or zero log fails.
   * - R19
     - The array's top and bottom rows seemed to extract about 0.1 fF more to TOP a unit, with
       no cause found.
     - low
     - Found by extraction with B0's unit moved across the array: the coupling follows the
       length of the group's met2 track in its channel, about 0.01 fF a row, and the straps'
       tail past the top row adds 0.08 fF to a top-row unit. Units of the bottom row read like
       the centre. It belongs to the routing as drawn, so the array is unchanged.
     - doc/failures.rst (the array's edge rows), ``cdac_carry``.
   * - M4
     - The PGA's gain and its two loops rest on matched halves. A gradient across the resistor
       units would move the P side's ratio of R_f to its input branch against the N side's, an
       unmatched input pair adds offset, and Miller capacitors or nulling resistors that differ
       between the halves turn common-mode movement into a differential error.
     - medium
     - The amplifier is drawn as two halves mirrored about a horizontal axis, with the input
       pair on the axis in an ABBA row with a dummy at each end, and the Miller capacitors,
       nulling resistors and sense strings mirrored with it. The network's 88 units lie in one
       row with two dummies at each end, each branch's units in the same order for both sides
       and the sides alternating in pairs (P, P, N, N). The switches sit beside the summing
       nodes, whose wiring extracts 16.5 and 18.7 fF and none to an output.
     - ``pga_gain`` with 5 mismatch samples, ``pga_phase_margin``, and the PGA's own row
       ``pga_alone_phase_margin`` with its fault ``nulling_resistor_shorted``. No bench models a
       gradient, since the kit has no such model, so the placement's guard against one is not
       simulated.
   * - Lesser
     - The array's ratio row would not bound DNL, the wiring between blocks has no layout, and
       the core's layout rule deleted every GDS in build/layout.
     - low
     - The array is judged by its systematic DNL at every carry transition (``cdac_carry``,
       at most 0.15 LSB). The wiring between blocks stays as estimated loads in the top netlist,
       each with its length and reason (6 fF on each top plate, 5 fF on each bottom-plate line).
       Every drawn block has its own make target (``layout_core``, ``layout_cdac``,
       ``layout_sampler``, ``layout_drivers``), which builds in its own folder and replaces only its
       own GDS.
     - ``cdac_carry`` above. The top netlist's loads are read by every converter bench. CI builds
       each block by its own target.
   * - Lesser
     - By hand on the extracted converter, the first frame after a 0.63 V PGA step
       read 7 codes off at slow, the third harmonic -63.4 dBc at fast.
     - low
     - Datasheet and README words, and start-up's 10% criterion.
     - No bench.

Wells of the tap switches
-------------------------

The tap switches load one unit each, so their wells sit at the rails (p-well on VSSA, n-well on
VDDA) and no well is switched in the core. Rail wells are never forward biased, so S1 holds
without switched wells, and the core layout needs no deep n-well. The cost is body effect on
the switches to MID and T3 at slow and -20 C. In CI's run with the extracted core,
``extension_settling`` gives 1.87 mV at slow and -20 C against its 12 mV limit, and ``consecutive_codes`` holds at
every corner and crossing. The sampler and the bank's MID switch keep their switched wells.
