Corner crossings
================

The sign-off corners move process, supply, temperature and passives together: slow is ss at
1.7 V and -20 C with high R and C, fast is ff at 1.9 V and 85 C with low R and C. The crossings
pull these apart. Slow transistors are run hot, fast transistors cold and at the low supply, and
the passives are set against the transistors. Each block's shortest testbench, the PGA's
loop-gain and start-up benches, the drawn blocks' own benches and the whole-converter
``lsb_steps`` bench are run once at every crossing. These runs are not part of
CI. They are repeated with ``make crossings``, which runs two simulations at a time and leaves
each run in ``build/crossings/BENCH/CORNER`` with its output in
``build/crossings/BENCH.CORNER.log``.

The ``core``, ``taps`` and ``lsb_steps`` runs simulate the extracted core (``make crossings``
builds the layout first). The ``drivers_settling`` and ``sampler_ron`` runs were made while the
core was still its schematic, which only ``drivers_settling`` uses, for the string behind MID.
Every other block is its schematic. The block benches were also run at the typical, slow and
fast corners, which are listed for reference.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA and VDDD
     - Temperature
     - R and C
   * - slow_hot
     - ss
     - 1.7 V
     - 85 C
     - high
   * - fast_cold
     - ff
     - 1.9 V
     - -20 C
     - low
   * - fast_hot_low_supply
     - ff
     - 1.7 V
     - 85 C
     - low
   * - slow_cold_low_rc
     - ss
     - 1.7 V
     - -20 C
     - low
   * - fast_hot_high_rc
     - ff
     - 1.9 V
     - 85 C
     - high

The first three keep the resistors and capacitors of their process's sign-off corner, so they
cross only supply and temperature. VREFP is 1.35 V and VREFN 0.35 V at every corner. The corners
and benches are in ``benches/crossings.toml``, which includes ``signoff/revtap.toml``, so the
solver options are those of sign-off.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bench
     - Stimulus and load
     - Figures
   * - ``core`` (``benches/core.sp``)
     - ``revtap_core`` with lumped arrays on TOPP and TOPN, four strobes on about 0.89 mV
       (half an LSB) of alternating sign
     - ``wrong_decisions``, ``decision_ns`` from the falling clock to CMP at half supply,
       ``energy_pj`` from VDDA over two cycles
   * - ``drivers_settling`` (``benches/blocks/drivers_settling.sp``)
     - ``revtap_drivers`` on two ``revtap_cdac`` arrays, with ``revtap_sampler`` on the top plates
       and ``revtap_core`` supplying MID from its string. In track, a 20 mV differential and a
       20 mV common-mode input step. In hold, each DAC bit toggles out and back, one edge a
       microsecond.
     - ``settle_b7_mv`` to ``settle_b0_mv`` (each bit, P and N side), ``settle_bank_mv``,
       ``settle_top_mv`` (TOPP - TOPN), ``bank_tau_diff_ns``, ``bank_tau_cm_ns``
   * - ``sampler_ron`` (``benches/blocks/sampler_ron.sp``)
     - ``revtap_sampler`` swept in DC with both inputs from 0.35 to 1.35 V and 1 mV across each
       switch. One ``revtap_cdac`` is charged apart to give the side capacitance at the corner.
     - ``ron_min_ohm``, ``ron_max_ohm``, ``ron_spread_ns`` (side capacitance times the R_on
       spread), ``side_pf``
   * - ``taps`` (``benches/blocks/taps.sp``)
     - ``revtap_core`` stepped through the extension codes 0 1 0 2 0 3 1 2 1 3 2 3 0, one code a
       cycle, which makes every transition. Two ``revtap_cdac`` arrays load BEP and BEN, and the
       test bank is tied straight to MID, which loads the string more than its switches would.
     - ``bep_settling_mv`` and ``ben_settling_mv`` against the tap's quiet level at each strobe,
       ``settling_error_mv`` (the larger), ``string_current_ua``, ``tap_kick_mv``
   * - ``cdac_carry`` (``benches/cdac_carry.sp``)
     - the extracted ``revtap_cdac`` alone, one AC point a plate with TOP held, every other plate
       and the dummy ring grounded
     - each group's capacitance to TOP, the DNL of every carry, ``worst_lsb``, ``cp_ff`` and
       ``cp_units``
   * - ``sampler_skew`` (``benches/sampler_skew.sp``)
     - the extracted ``revtap_sampler`` with a 5.236 pF capacitor for each array, a 1 V ramp for
       the capacitances and a DC sweep of R_on from 0.35 to 1.35 V for each pair, then eleven
       sampled levels over ±1 V
     - ``skew_ns`` (the largest difference of the P and N sides' capacitance times R_on),
       ``residue_mv`` and ``residue_lsb`` after a straight-line fit
   * - ``drivers_crosstalk`` (``benches/drivers_crosstalk.sp``)
     - the extracted ``revtap_drivers`` on lumped arrays of 19.8 fF units with about 10 units of
       C_p a side, references through 100 Ohm, MID through 125 kOhm, the bank on MID, every bit
       switched in turn
     - ``crosstalk_lsb`` (the worst static plate's move 125 ns after the edge, weighted by its
       units and referred to the top plate), ``settle_ns``
   * - ``pga_margin`` (``benches/pga_margin.sp``)
     - the extracted ``revtap_pga_amplifier`` and ``revtap_pga_network`` alone, each output loaded
       by four kit MIM capacitors of one array's area and 40 fF for the sampler's pair, the loop
       broken between the two leaves and closed again by double injection
     - ``margin_differential_deg`` (0 dB), ``margin_common_0db_deg``, ``margin_common_12db_deg``
       and the smallest of them, ``phase_margin_deg``
   * - ``lsb_steps`` (``benches/lsb_steps.sp``)
     - the whole converter, eight DC inputs one LSB apart across codes 508 to 515
     - the eight codes, ``nonconsecutive_steps``, the residue after the last bit

A plate error in ``drivers_settling`` is the plate's voltage 100 ns after a DAC edge less its
voltage 950 ns after it, the worst over all 16 edges. The common-mode time constant is taken from
the decay of the mean of BTP4 and BTN4 between 60 and 160 ns after the common-mode step, where
the top plate (about 9 ns behind the input in track at typical) has settled and only MID is
still moving. The differential plate recovers faster than the top plate follows the input, so
its decay would show the top plate. The bench therefore solves the first-order balance
``tau * y(t) + integral(y) = k * tau * x(t)``, with x the top-plate difference and y the kick on
BTP4 - BTN4, taking ``k * tau`` from the whole step and t where the top plate is halfway.

Budgets
-------

The block budgets are those of the Blocks section of the revtap architecture, written for the
slow corner unless marked. The plate budget is read at the plate itself, with the specification's LSB of 1.953 mV.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
   * - Comparator
     - 1 mV decided within 60 ns, at most 1 pJ a decision
   * - Drivers
     - every bottom plate, the bank at MID included, within 0.1 LSB (0.195 mV) of its level
       100 ns after a DAC edge, bank time constant at most 25 ns
   * - Sampler
     - R_on at most 1 kOhm from 0.35 to 1.35 V, side capacitance times the R_on spread at most
       2.5 ns (aim 1.6 ns)
   * - Taps
     - BEP and BEN within 12 mV of their tap at the strobe, string at most 2 uA at typical

Results
-------

Core (``core``, extracted core; the sign-off corners from ``signoff run signoff/core.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - Decision time
     - Energy a decision
   * - typical
     - 0
     - 4.39 ns
     - 1.03 pJ
   * - slow
     - 0
     - 5.65 ns
     - 0.86 pJ
   * - fast
     - 0
     - 3.63 ns
     - 1.61 pJ
   * - slow_hot
     - 0
     - 5.75 ns
     - 0.99 pJ
   * - fast_cold
     - 0
     - 3.39 ns
     - 1.09 pJ
   * - fast_hot_low_supply
     - 0
     - 3.78 ns
     - 1.11 pJ
   * - slow_cold_low_rc
     - 0
     - 5.20 ns
     - 0.77 pJ
   * - fast_hot_high_rc
     - 0
     - 4.08 ns
     - 1.76 pJ

Drivers (``drivers_settling``, schematic drivers, arrays, sampler and core). The worst binary
plate is the largest of ``settle_b7_mv`` to ``settle_b0_mv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst binary plate
     - Bank plate
     - Top-plate difference
     - Bank tau, differential
     - Bank tau, common mode
   * - typical
     - 0.018 mV (bit 0)
     - 0.53 mV
     - 0.048 mV
     - 0.29 ns
     - 46.5 ns
   * - slow
     - 0.012 mV (bit 1)
     - 1.54 mV
     - 0.040 mV
     - 0.46 ns
     - 57.5 ns
   * - fast
     - 0.019 mV (bit 0)
     - 0.15 mV
     - 0.063 mV
     - 0.18 ns
     - 36.9 ns
   * - slow_hot
     - 0.008 mV (bit 0)
     - 0.49 mV
     - 0.046 mV
     - 0.49 ns
     - 60.8 ns
   * - fast_cold
     - 0.015 mV (bit 0)
     - 0.46 mV
     - 0.044 mV
     - 0.23 ns
     - 34.9 ns
   * - fast_hot_low_supply
     - 0.014 mV (bit 0)
     - 0.13 mV
     - 0.041 mV
     - 0.28 ns
     - 37.3 ns
   * - slow_cold_low_rc
     - 0.012 mV (bit 2)
     - 0.46 mV
     - 0.054 mV
     - 0.34 ns
     - 33.5 ns
   * - fast_hot_high_rc
     - 0.019 mV (bit 0)
     - 0.43 mV
     - 0.042 mV
     - 0.21 ns
     - 63.5 ns

Sampler (``sampler_ron``, schematic sampler and array):

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on, lowest
     - R_on, highest
     - Side capacitance
     - Spread
   * - typical
     - 344 Ohm
     - 424 Ohm
     - 5.35 pF
     - 0.43 ns
   * - slow
     - 360 Ohm
     - 558 Ohm
     - 6.31 pF
     - 1.25 ns
   * - fast
     - 326 Ohm
     - 394 Ohm
     - 4.50 pF
     - 0.31 ns
   * - slow_hot
     - 419 Ohm
     - 604 Ohm
     - 6.31 pF
     - 1.17 ns
   * - fast_cold
     - 278 Ohm
     - 301 Ohm
     - 4.50 pF
     - 0.11 ns
   * - fast_hot_low_supply
     - 345 Ohm
     - 449 Ohm
     - 4.50 pF
     - 0.47 ns
   * - slow_cold_low_rc
     - 360 Ohm
     - 558 Ohm
     - 4.50 pF
     - 0.89 ns
   * - fast_hot_high_rc
     - 326 Ohm
     - 394 Ohm
     - 6.31 pF
     - 0.43 ns

Taps (``taps``, extracted core, schematic arrays). BEP and BEN agree within 0.03 mV at every
corner, so one column gives the larger.

.. list-table::
   :header-rows: 1

   * - Corner
     - BEP and BEN at the strobe
     - String current
     - Largest tap kick
   * - typical
     - 0.61 mV
     - 1.79 uA
     - 505 mV
   * - slow
     - 1.21 mV
     - 1.66 uA
     - 516 mV
   * - fast
     - 0.08 mV
     - 1.97 uA
     - 494 mV
   * - slow_hot
     - 0.53 mV
     - 1.58 uA
     - 502 mV
   * - fast_cold
     - 0.41 mV
     - 2.08 uA
     - 508 mV
   * - fast_hot_low_supply
     - 0.47 mV
     - 1.97 uA
     - 496 mV
   * - slow_cold_low_rc
     - 0.44 mV
     - 2.22 uA
     - 501 mV
   * - fast_hot_high_rc
     - 0.17 mV
     - 1.48 uA
     - 509 mV

Whole converter (``lsb_steps``, extracted core, schematic netlists of the other blocks). The
sign-off corners are in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Steps that are not one code
     - Residue after bit 0
   * - slow_hot
     - 508 to 515
     - 0
     - 0.89 to 0.96 mV
   * - fast_cold
     - 508 to 515
     - 0
     - 0.84 to 0.99 mV
   * - fast_hot_low_supply
     - 508 to 515
     - 0
     - 0.81 to 0.99 mV
   * - slow_cold_low_rc
     - 508 to 515
     - 0
     - 0.87 to 0.96 mV
   * - fast_hot_high_rc
     - 508 to 515
     - 0
     - 0.90 to 0.93 mV

Drawn blocks (``cdac_carry``, ``sampler_skew`` and ``drivers_crosstalk``, each on its own
extracted block). The crossings were run once with ``signoff sim`` on revision 0c2f222, whose
blocks, benches and block configurations are those of bc157ea, and the sign-off corners come from
CI's ``signoff run`` of ``signoff/cdac.toml``, ``signoff/sampler.toml`` and
``signoff/drivers.toml`` on bc157ea. The carry DNL and C_p move only with
the capacitor corner, because the array has no transistor. The sampler's skew is the larger of
its two pairs, which agree within 1 fs, and its residue is the direct pair's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Carry DNL, worst
     - Array C_p
     - Sampler skew
     - Injection residue after a line
     - Drivers crosstalk
     - Settling after a DAC edge
   * - typical
     - 0.046 LSB
     - 2.29 units
     - 0.26 ns
     - 0.27 mV (0.15 LSB)
     - 0.0024 LSB
     - 12.1 ns
   * - slow
     - 0.040 LSB
     - 1.95 units
     - 0.14 ns
     - 0.36 mV (0.20 LSB)
     - 0.0047 LSB
     - 16.2 ns
   * - fast
     - 0.055 LSB
     - 2.70 units
     - 0.30 ns
     - 0.12 mV (0.07 LSB)
     - 0.0012 LSB
     - 10.2 ns
   * - slow_hot
     - 0.040 LSB
     - 1.95 units
     - 0.74 ns
     - 0.25 mV (0.14 LSB)
     - 0.0012 LSB
     - 17.8 ns
   * - fast_cold
     - 0.055 LSB
     - 2.70 units
     - 0.04 ns
     - 0.27 mV (0.15 LSB)
     - 0.0040 LSB
     - 10.6 ns
   * - fast_hot_low_supply
     - 0.055 LSB
     - 2.70 units
     - 0.48 ns
     - 0.08 mV (0.05 LSB)
     - 0.0006 LSB
     - 11.5 ns
   * - slow_cold_low_rc
     - 0.055 LSB
     - 2.70 units
     - 0.14 ns
     - 0.36 mV (0.20 LSB)
     - 0.0048 LSB
     - 16.3 ns
   * - fast_hot_high_rc
     - 0.040 LSB
     - 1.95 units
     - 0.30 ns
     - 0.12 mV (0.07 LSB)
     - 0.0012 LSB
     - 10.2 ns

The limits are 0.15 LSB for the carry DNL, 2.5 ns for the skew and 0.05 LSB for the crosstalk.
The worst carry is 255 to 256 at every corner. The drivers' settling is the last time the
top-plate difference lies more than 0.1 LSB from its level 245 ns after the edge, worst for
bit 7.

PGA (``pga_loop`` and ``pga_startup``, schematic PGA, sampler and arrays). The phase margin is
the smallest of the differential loop at 0, 6 and 12 dB and of the common-mode loop, each with
the track and the hold load, and at every crossing the smallest was the differential loop at
0 dB in track. Start-up is the latest of the bias and both outputs of four copies (0 and 12 dB,
after a 10 us VDDA ramp and after PGA_EN rises) to stay within 10% of their level 30 us later,
counted from the end of the ramp or the rise of PGA_EN. The current is a copy's share of its
supply 30 us after start-up, and the level is the lowest output common mode of the four copies.
The sign-off corners are in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Start-up
     - Current
     - Lowest output common mode
   * - slow_hot
     - 79.2 deg
     - 1.12 us
     - 16.1 uA
     - 0.848 V
   * - fast_cold
     - 74.2 deg
     - 1.42 us
     - 16.1 uA
     - 0.847 V
   * - fast_hot_low_supply
     - 73.4 deg
     - 1.47 us
     - 21.0 uA
     - 0.849 V
   * - slow_cold_low_rc
     - 77.4 deg
     - 1.13 us
     - 17.8 uA
     - 0.846 V
   * - fast_hot_high_rc
     - 77.1 deg
     - 2.14 us
     - 15.5 uA
     - 0.850 V

No block stopped working at any crossing. Every comparator decision was right, every binary
plate settled to within 0.02 mV, the sampler stayed below 1 kOhm with a spread of at most
1.25 ns, BEP and BEN reached their taps within 1.3 mV, the whole converter gave eight
consecutive codes, and the PGA kept at least 73.4 degrees of phase margin and started within
2.2 us at every crossing. An ``lsb_steps`` run with the extracted core took 110 to
122 s of ngspice time and a ``drivers_settling`` run 33 to 51 s, with two runs sharing the
machine.

Misses
------

Bank common-mode time constant
   ``bank_tau_cm_ns`` is 33.5 to 63.5 ns against the budget of 25 ns, at every corner and
   crossing, typical included. The longest are those with high R and C (slow, slow_hot and
   fast_hot_high_rc). The pole is MID itself. The 2 uA string of 16 units of about 35 kOhm puts
   about 140 kOhm behind MID at typical, and MID carries the 12 bank units with its switches and
   wiring and the string's own capacitance, about 0.33 pF (46.5 ns / 140 kOhm). The differential time constant, which stays below
   0.5 ns, is set by the MID switches alone, because the P and N currents cancel at MID. The
   revision after the first cut lowered the string current to 2 uA and itself estimated about
   40 ns for the bank on MID, so either the 25 ns budget or MID's source resistance has to
   change. The time constant scales with the string's resistance, so holding 25 ns at
   fast_hot_high_rc with the string alone would take about 2.5 times the present current (about
   4.6 uA at typical), above the string budget of 2 uA.

Bank plate at MID 100 ns after a DAC edge
   ``settle_bank_mv`` is 0.53 mV at typical, 1.54 mV at slow and 0.43 to 0.49 mV at four of the
   crossings, against 0.195 mV. Only fast (0.15 mV) and fast_hot_low_supply (0.13 mV) meet it.
   The four bank plates and MID move together, so the error is common mode. Its cause is the
   top plates' common mode during a DAC edge. On the return edge of bit 9 (DAC7 rising) at slow,
   the P plate falls through its NMOS to VREFN before the N plate rises through its PMOS, which
   sits behind one more inverter. The top plates' common mode dips by 117 mV and recovers within
   about 10 ns, the bank pulls MID down by 88 mV, and the string charges MID during the dip, so MID ends
   5.5 mV high at 30 ns and decays with the common-mode time constant above. Because the error is
   common mode, the top-plate difference 100 ns after an edge stays within 0.063 mV (0.03 LSB)
   at every corner. Matching the rise of BN to the fall of BP (and the reverse), or a lower MID
   source resistance, would reduce it.

Comparator energy at ff and 1.9 V
   ``energy_pj`` with the extracted core is 1.03 pJ at typical, 1.61 pJ at fast and 1.76 pJ at
   fast_hot_high_rc, above 1 pJ. The budget is written for the slow corner, where the figure is
   0.86 pJ. The drawn core's wiring added about 0.24 pJ at typical to the schematic's 0.79 pJ.
   The bench integrates VDDA over two cycles, so the core's static current is counted too: at
   ff and 85 C the schematic core drew 0.65 uA from VDDA between strobes, 0.31 pJ a decision.
   The high-C corner adds energy through the MIM integration capacitors, the only capacitors
   that the corner changes in the comparator. The power row is judged at typical, so this costs
   no row.

String current away from typical
   The string draws 2.08 uA at fast_cold and 2.22 uA at slow_cold_low_rc. The budget of 2 uA
   is written for typical (1.80 uA), so this is no miss.

Drawn PGA (``pga_margin``, the two extracted leaves alone). The crossings and the sign-off
corners were run once with ``signoff sim`` on revision be33cbf. The differential loop at 0 dB is
the smallest margin everywhere, and it is lowest where the bias current is highest (ff and
85 C), since the gain-bandwidth rises while the output pole stays with the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential, 0 dB
     - Common mode, 0 dB
     - Common mode, 12 dB
   * - typical
     - 72.0 deg
     - 75.3 deg
     - 76.5 deg
   * - slow
     - 76.9 deg
     - 77.4 deg
     - 78.6 deg
   * - fast
     - 67.5 deg
     - 73.0 deg
     - 74.3 deg
   * - slow_hot
     - 75.6 deg
     - 77.7 deg
     - 78.9 deg
   * - fast_cold
     - 68.6 deg
     - 72.8 deg
     - 74.1 deg
   * - fast_hot_low_supply
     - 67.5 deg
     - 72.8 deg
     - 74.1 deg
   * - slow_cold_low_rc
     - 71.0 deg
     - 73.1 deg
     - 74.5 deg
   * - fast_hot_high_rc
     - 74.1 deg
     - 77.4 deg
     - 78.5 deg

Every crossing keeps at least 67.5 deg against the 60 deg of ``pga_alone_phase_margin``.

Not covered
-----------

No bench prints the comparator's offset or noise, so neither was run at the crossings. The
sampler's injection residue and hold droop come from ``sampler_hold`` at the sign-off corners
only. The binding extension settling row is judged on the whole converter at slow, and the
crossings cover it through ``taps`` and ``lsb_steps`` alone.
