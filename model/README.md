revtap error model
==================

The error model is revtap written as its charge equations, with every parameter taken from
block simulations at the corner and mismatch sample that signoff hands to the command bench.
`revtap_model.py` holds the equations, `blocks.py` runs and reads the block decks in `decks/`,
and `bench.py` is the entry point of the command benches `model` and `agreement` in
`signoff/revtap.toml`.

Converter
---------

Each side is a list of eleven plates: the binary groups of bits 9 to 2 (128 to 1 units), the
extension unit and the two bank groups (2 and 4 units). Units of one group always switch
together, so a group is one capacitance. The top-plate parasitic C_p of each side is kept apart.
After the sampler opens, the top plate of a side moves from its held voltage by

    V_top = V_held + sum_i C_i (V_i - V_i,sample) / (sum_i C_i + C_p)

where V_i is the bottom-plate level of plate i and V_i,sample its level in the sampling pattern
(code 512). A code bit at 1 puts its positive group on VREFN and its negative group on VREFP. The
extension unit of the positive side sits on VREFP, T3, MID or T1 for bits 1 and 0 equal to 0 to
3, and the negative one on VREFN, T1, MID or T3. The bank sits on MID, except in test mode. The
references and taps are the levels of the block run, not their nominal values.

The search keeps a bit when TOPP - TOPN exceeds the comparator's trip point at the strobe, plus
a Gaussian noise draw for every decision. Plates move on the rising edge and the comparator is
strobed 125 ns later.

Sampling and settling
---------------------

During the 2 us track phase each top plate follows its source through 1 kOhm plus the sampler's
R_on(V), solved as a first-order equation on the side's whole capacitance. The track phase of a
sample starts from the level that the previous sample held, so a slow switch leaves part of the
previous sample behind. The record is treated as periodic. The differential charge injection is
applied as the parabola through the errors measured at -1, 0 and +1 V, and kT/C is drawn for each
side.

Each DAC group settles as a dead time followed by one time constant. The bank plates are kicked
by every top-plate step and recover with the bank's differential time constant. The extension
unit uses the single time constant that leaves its measured error at the strobe, because that
error is set by MID recovering through the string rather than by the tap switch.

Block runs
----------

Every deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the core is the extracted layout
and every capacitor and transistor carries the sample's mismatch. The kit's buffers come from
the standard-cell SPICE under `$PDK_ROOT`. Each run writes its deck, log and data files into
`$SIGNOFF_DIR`, and any ngspice error, missing output or unreadable line stops the bench with a
non-zero exit.

| Deck | Circuit | Analysis | Gives |
|---|---|---|---|
| arrays.sp | both arrays, sampler open, extracted core in reset, top plates at 0.85 V | op, ac at 1 MHz | group capacitances, C_p, VREFP, T3, MID, T1, VREFN |
| comparator.sp | extracted core, arrays on its inputs through 1 MOhm | 17 short transients | trip point by bisection to 2.4 uV, integration time |
| comparator_noise.sp | input pair and tail copied from the netlist, drains held | noise | input-referred noise |
| sampler.sp | sampler, arrays, core, 1 kOhm sources | dc sweep 0.35 to 1.35 V, transient | R_on(V) of each side, injection at three inputs |
| settling.sp | sampler, drivers behind kit buffers, arrays, core | transient, 1.03 us | DAC, bank and extension time constants |
| bank_step.sp | as settling.sp | transient, 300 ns | the test bank's top-plate step (agreement only) |

ngspice has no periodic noise analysis. The comparator's noise is therefore an estimate: the
input pair's input-referred density at its integration operating point (drains at their level
halfway through the integration) is integrated from 10 Hz to 1/(2 t_int). The integration time
t_int runs from the clock's falling edge to the first-stage outputs reaching half the supply.
The latch's noise is not included.

The PGA
-------

The `model` bench also puts the PGA ahead of the converter, with the same block runs of the
converter behind it. Each gain is described by three block
runs of `revtap_pga` at the corner and sample, all with the amplifier's operating point taken from
a transient from rest (30 us for the step and the noise, 10 us at each point of the DC
transfer), because ngspice's own search can settle it with both outputs near ground.

| Deck | Circuit | Analysis | Gives |
|---|---|---|---|
| pga_transfer.sp | PGA, inputs through 1 kOhm | dc sweep to 1.05 V over the gain | DC transfer from the pins' differential input to the output, and its least-squares gain and offset within the converter's full scale |
| pga_step.sp | PGA with the sampler's PGA pair in track and both arrays | transient, 20 mV step at the output | closed-loop time constant from the points 10% and 1% short of the step's end |
| pga_noise.sp | as pga_step.sp | noise | differential output noise from 10 Hz to 100 MHz |

The load is capacitive, so the DC run leaves it out. The input is a coherent sine of 41 cycles
in 8192 samples (1001 Hz) at -1 dBFS of the converter's own full scale, divided by the measured
gain. The PGA's output is its DC transfer of that input, memoryless. During each track phase the
top plate follows that output with the closed-loop time constant, which the model writes as a
source resistance of tau/C on the side's capacitance, in series with R_on, and it starts from the
previous sample as before. The output noise is drawn once a sample from `SIGNOFF_SEED` and added
to the held difference. ngspice has no periodic noise analysis, so this noise is an estimate from
`.noise` with the sampler closed, and the band of 10 Hz to 100 MHz takes in the closed loop's
roll-off. Every gain uses the same draws.


DNL and INL come from the exact transition levels of the static transfer (no noise), found by
bisection for every code. DNL covers codes 1 to 1022 and INL is end-point, both in average code
widths. SNDR, SFDR and ENOB come from 8192 samples of a coherent sine of 4093 cycles (99.93 kHz)
at -1 dBFS of the converter's own full scale, 256/(262 + C_p) x 1.0 V, with every noise source
drawn from `SIGNOFF_SEED` (seed 1 without mismatch).

| Figure | Meaning |
|---|---|
| dnl_lsb, inl_lsb | largest magnitude over the codes |
| sndr_db, sfdr_db, enob | sine test |
| full_scale_v, gain_codes_per_v | full scale from C_p, and the static transfer's slope |
| cp_units, cp_positive_units, cp_negative_units | top-plate parasitic in units of the side's own average unit |
| unit_ff, group_error_pct | average unit, and the largest group error against its unit count |
| offset_mv, noise_estimate_uv, integration_ns | comparator |
| ktc_uv | kT/C of both arrays, differential |
| ron_min_ohm, ron_max_ohm, ron_spread_ns | sampler, spread as C_side (R_on,max - R_on,min) |
| injection_gain_lsb, injection_residue_lsb | injection over -1 to +1 V, in the specification's LSB (2 V / 1024) |
| vrefp_v, t3_v, mid_v, t1_v, vrefn_v | reference and tap levels |
| tau_dac_ns, delay_dac_ns | largest group time constant and dead time |
| tau_extension_ns, tau_bank_ns | used by the model |
| tau_bank_common_ns | printed only |

Through the PGA the `model` bench prints the following, where GAIN is 0db, 6db or 12db.

| Figure | Meaning |
|---|---|
| pga_sndr_db | SNDR through the PGA at 12 dB |
| pga_sndr_GAIN_db, pga_sfdr_GAIN_db | sine test through the PGA at each gain |
| pga_gain_GAIN, pga_offset_GAIN_mv | least-squares gain and output offset of the DC transfer within full scale |
| pga_tau_GAIN_ns | closed-loop time constant on the sampler and arrays |
| pga_noise_estimate_GAIN_uv | rms differential output noise, an estimate from `.noise` |
| pga_signal_hz | sine frequency |

The `agreement` bench reruns `arrays.sp` and `bank_step.sp` at its corner without mismatch. It
prints the bank's top-plate step from the model and from the transistors, 125 ns after BANK_UP,
both in the specification's LSB so that C_p shows, and the magnitude of their difference as
`difference_lsb`.

Tests
-----

`tests/test_pga.py` checks the PGA's readers against `tests/cases/pga_*`, which
`tests/cases/pga_cases.py` writes (a bent transfer of gain 4, a step of 400 ns, white noise of
20 nV/rtHz, an inverted and a falling sweep), the track phase with the PGA as its source against
its closed form, and the sine test through an ideal PGA, with a known noise and with a known third
harmonic.

`tests/test_model.py` checks the equations against known answers (an ideal converter, one unit
10% large or small in bit 2 and in the MSB group, the 12-code bank step, the track phase against
its closed form up to 1 GOhm) and the readers against outputs in `tests/cases/model_*`, which
`tests/cases/model_cases.py` writes apart from three copied from a typical run. The planted fault
`tests/faults/standard_threshold_sampler.patch` puts standard-threshold devices back in the
sampler.
