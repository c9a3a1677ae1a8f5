revtap
======

revtap is a 10-bit differential SAR ADC macro on SKY130 for a wearable ECG and PPG acquisition
chip. It samples at 200 kS/s from a 4 MHz clock, runs from 1.7 to 1.9 V over -20 to 85 C, and
converts a differential input centred on 0.85 V (about ±0.95 V full scale, see Results) against
references of 1.35 V and 0.35 V supplied from outside. An input PGA with gains of 1, 2 and 4
(0, 6 and 12 dB) can be placed ahead of the sampler. Each side has a binary array of cap_mim_m3_1 units sampled on its top
plate. Bits 9 to 2 come from the binary capacitors, and bits 1 and 0 from one extension unit
whose bottom plate is driven from the taps of a res_high_po string. A test bank of 2 + 4 units
gives a known 24-code step that a tester checks without a precision source.

```
                     PGA_EN GAIN[1:0]     VREFP  VREFN                          VDDD
                         |   |              |      |                             |
   VINP --+----------+  +-----------+      +------------------+  BP[7:0] BEP ... |
   VINN --+          +->| revtap_pga|      | revtap_drivers   |-------------+    |
          |             | 0/6/12 dB |      +------------------+             |    |
          |             +-----------+             ^ DAC, BANK_UP/DN         v    |
          |         PGAP, PGAN |                   |              +--------------+ |
          v                    v      +----------------+          | revtap_core  | |
   +-------------------------------+  | revtap_cdac P,N|--------->| comparator,  | |
   | revtap_sampler (SAMPLE,       |->| 262 units each |  TOPP    | string, taps |--> CMP
   | PGA_EN selects the pair)      |  +----------------+  TOPN    +--------------+ |
   +-------------------------------+          ^ BEP, BEN             ^ CLK, CMP_EN, EXT[3:0]
          ^                                   +----------------------+           |
   +-------------------------------------------------------------------------+-----+
   | revtap_sar (SystemVerilog, d_cosim in the benches), kit buffers                   |
   +-----------------------------------------------------------------------------------+
        CLK RST_N EN TEST                              DOUT[9:0] DVALID DTAG[1:0]
```

The core, the arrays, the sampler, the drivers and the PGA are drawn (see Layout), and the logic
is not. The PGA is set by three static pins, which reach the analog blocks through kit
buffers like the other logic nets.

| Pin | Direction | Description |
|---|---|---|
| PGA_EN | in, VDDD level, static | 1: the sampler takes the PGA's outputs. 0: the PGA is off, its outputs are parked on MID, and the sampler takes VINP and VINN |
| GAIN1, GAIN0 | in, VDDD level, static | 00: 0 dB, 01: 6 dB, 10 and 11: 12 dB |

Results
-------

Every figure below comes from a clean-clone run of `.ci/run` (its `signoff run` of
`signoff/revtap.toml` and of the four drawn blocks' configurations), named below the table, with
the bench and corner named in each row. In every bench the core, the arrays, the sampler and the
drivers are simulated from their extracted layouts, with the wiring capacitance that Magic
extracts, and the wiring between blocks is an estimated load in the top netlist. The PGA's two
leaves are simulated extracted as well. Every row of the converter is measured with PGA_EN low, as before the PGA was added,
and the PGA's rows with it on. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -20 C,
high R and C) and fast (ff, 1.9 V, 85 C, low R and C). Rows without a sample count have no
mismatch.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Gain, untrimmed | 537.4 codes/V | 534.7 codes/V | 540.8 codes/V | | linearity, transistors, extracted blocks |
| Gain error against 512 codes/V | +5.0% | +4.4% | +5.6% | | linearity, transistors, extracted blocks |
| Full scale (512 codes over the gain) | ±0.953 V | ±0.958 V | ±0.947 V | ±1.0 V, not met (see below) | linearity, transistors, extracted blocks |
| Full scale from C_p alone, 256/(262 + C_p) V | ±0.960 V | ±0.962 V | ±0.957 V | | model, 10 mismatch samples |
| Top-plate parasitic C_p | 4.71 units | 4.06 units | 5.51 units | | agreement, arrays block run |
| Sampler injection, gain part | +0.64% | +0.42% | +0.85% | | sampler_hold, transistors, extracted sampler and lumped arrays |
| Offset at 0 V | +0.18 LSB | +0.05 LSB | +0.18 LSB | | linearity, transistors, extracted blocks |
| Offset at 0 V, 5 mismatch samples, range | -1.95 to +1.80 LSB | -1.95 to +1.68 LSB | -1.95 to +1.80 LSB | | linearity, transistors, extracted blocks |
| Largest distance of the eight DC codes from the ideal code, untrimmed | 22.3 LSB | 20.3 LSB | 25.3 LSB | 64 LSB | linearity, transistors, extracted blocks |
| Largest distance of the eight DC codes from their fitted line | 0.46 LSB | 0.39 LSB | 0.40 LSB | 1.5 LSB (typical) | linearity, transistors, extracted blocks |
| The same, 5 mismatch samples, largest | 0.46 LSB | 0.43 LSB | 0.75 LSB | 2.5 LSB | linearity, transistors, extracted blocks |
| Codes of eight inputs one LSB apart | 508 to 515 | 508 to 515 | 508 to 515 | consecutive (project) | lsb_steps, transistors, extracted blocks |
| Top-plate difference after bit 0, one frame near 0 V | 0.90 mV | 0.92 mV | 0.88 mV | 1.83 mV, one LSB (project) | final_residue, transistors, extracted blocks |
| DNL, largest magnitude, 10 mismatch samples | 0.183 LSB | 0.177 LSB | 0.190 LSB | 0.6 LSB | model |
| INL, largest magnitude, 10 mismatch samples | 0.113 LSB | 0.107 LSB | 0.118 LSB | | model |
| SNDR at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples | 60.29 dB | 60.29 dB | 60.08 dB | 55 dB (58 dB stretch) | model |
| SFDR at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples | 82.9 dB | 75.1 dB | 81.6 dB | 72 dB (stretch) | model, whose sampler injection has no third-order term, so not the converter's SFDR, which misses the 72 dB stretch row at fast |
| ENOB at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples | 9.72 | 9.72 | 9.69 | | model |
| Test step, code B - code C | 24 | 24 | 24 | 22.5 to 25.5 | test_step, transistors, extracted blocks |
| B - A and A - C | 12 and 12 | 12 and 12 | 12 and 12 | | test_step, transistors, extracted blocks |
| Codes A, B and C near 0 V | 514, 526, 502 | 514, 526, 502 | 514, 526, 502 | | test_step, transistors, extracted blocks |
| Top-plate step of the test bank, model and transistors | 11.536 and 11.539 LSB | 11.561 and 11.563 LSB | 11.505 and 11.507 LSB | | agreement, model against transistors, extracted blocks |
| Difference of the two steps (agreement) | 0.0025 LSB | 0.0016 LSB | 0.0017 LSB | 0.25 LSB | agreement, model against transistors, extracted blocks |
| Extension unit against its tap's quiet level at the strobe of bits 1 and 0 | | 0.80 mV (-20 C), 0.44 mV (85 C) | | 12 mV | extension_settling, transistors, extracted blocks |
| Droop of a held full-scale sample over 42 cycles, unselected pair at the far end of the range | 0.0113 mV | 0.0094 mV | 0.0094 mV | 0.49 mV (project) | sampler_hold, transistors, extracted sampler and lumped arrays |
| Comparator offset over 10 mismatch samples, sigma and largest | 2.57 mV, 5.50 mV | 2.58 mV, 5.51 mV | 2.58 mV, 5.58 mV | | model, comparator block run on the extracted core |
| Comparator noise, input-referred, estimate from .noise | 0.20 mV rms | 0.17 mV rms | 0.24 mV rms | | model, 10 mismatch samples |
| Sampler R_on from 0.35 to 1.35 V, 10 mismatch samples | 358 to 431 Ohm | 377 to 591 Ohm | 336 to 398 Ohm | | model, sampler block run, extracted sampler |
| Side capacitance times R_on spread, largest | 0.40 ns | 1.38 ns | 0.29 ns | | model, sampler block run, extracted sampler |
| Sampler R_on from 0.35 to 1.35 V, both inputs at the level, largest | 425 Ohm | 577 Ohm | 395 Ohm | 1 kOhm (project) | sampler_ron, extracted sampler and array |
| VDDA, VREFP and VREFN power at 200 kS/s, PGA off | 5.18 uW | | | 60 uW | power, transistors, extracted blocks |
| of which VREFP and VREFN | 3.02 uW | | | | power, transistors, extracted blocks |
| String current in track | 1.80 uA | | | 2 uA (project) | power, transistors, extracted blocks |
| VDDD power of the kit buffers | 0.125 uW | | | | power, transistors, extracted blocks |
| Routed logic power at 4 MHz (tt, 1.8 V, 25 C library) | 15.5 uW | | | | flow, routed netlist |
| Routed logic, worst setup and hold slack with 5% derate | | 21.28 ns, 0.346 ns | 23.17 ns, 0.192 ns | 0 ns | flow, slow and fast libraries |
| Routed logic, routing and antenna violations | 0 | | | 0 | flow, routed layout |
| Logic bench failed checks, and outputs unknown after reset | 0 and 0 | | | 0 and 0 | logic, RTL in Icarus |
| Power-up and a reset in a conversion, frames 1 and 2 against frame 4, four cases | 0 LSB | 0 LSB | 0 LSB | 1 LSB (project) | power_up, transistors, extracted blocks |
| The same, direct near -0.7 V, 5 mismatch samples | | 0 LSB | | 1 LSB (project) | power_up, transistors, extracted blocks |
| Frame 4 from the ideal code, largest of the four cases | 17.9 LSB | 15.9 LSB | 20.9 LSB | 64 LSB (project) | power_up, transistors, extracted blocks |
| Frames whose DOUT differs from the DAC and EXT code that ended their conversion | 0 | 0 | 0 | 0 (project) | power_up, transistors, extracted blocks |
| Core area | 3370 um² (81.2 x 41.5 um) | | | | core (signoff/core.toml), drawn layout |
| Core alone, wrong decisions on half an LSB of either sign | 0 | 0 | 0 | 0 (project) | core (signoff/core.toml), extracted layout |
| Core alone, falling clock to CMP | 4.4 ns | 5.7 ns | 3.6 ns | | core (signoff/core.toml), extracted layout |
| PGA phase margin, smallest of the differential loop at 0, 6 and 12 dB and the common-mode loop, track and hold loads | 71.1 deg | 75.2 deg | 67.4 deg | 60 deg | pga_loop, extracted PGA, sampler and arrays |
| PGA alone, smallest margin of the differential loop at 0 dB and the common-mode loop, arrays lumped | 72.0 deg | 76.9 deg | 67.5 deg | 60 deg (project) | pga_margin (signoff/pga.toml), extracted PGA |
| PGA closed-loop bandwidth at 0, 6 and 12 dB, track load | 1.57, 0.85, 0.45 MHz | 1.13, 0.63, 0.35 MHz | 2.17, 1.16, 0.60 MHz | | pga_loop, extracted PGA |
| PGA step overshoot at 0 dB, track load | 0.13% | 0.03% | 1.18% | | pga_loop, extracted PGA |
| PGA start-up to within 10% of the running level, after a VDDA ramp or PGA_EN, 0 and 12 dB, latest | 1.76 us | 1.48 us (1.30 to 1.48 us at -20 and 85 C) | 1.84 us (1.60 to 1.84 us at -20 and 85 C) | 10 us | pga_startup, extracted PGA |
| PGA gain error at its pins, largest of 0, 6 and 12 dB, 5 mismatch samples | 0.67% | 0.69% | 0.68% | ±2% (project) | pga_gain, extracted PGA |
| PGA output common mode from 0.85 V, largest, 5 mismatch samples | 13.6 mV | 16.1 mV | 11.3 mV | 20 mV (project) | pga_gain, extracted PGA |
| PGA open-loop gain over the output swing, smallest, 5 mismatch samples | 86.6 dB | 87.2 dB | 82.6 dB | | pga_gain, extracted PGA |
| Eight DC codes through the PGA at 12 dB from their fitted line | 0.68 LSB | 0.46 LSB | 1.00 LSB | 1.5 LSB (project) | pga_linearity, transistors, extracted blocks and PGA |
| The same at 0 and 6 dB | 0.82 and 0.69 LSB | | | 1.5 LSB (project) | pga_linearity, transistors, extracted blocks and PGA |
| Gain through the PGA at 12 dB | 2138 codes/V | 2125 codes/V | 2158 codes/V | | pga_linearity, transistors, extracted blocks and PGA |
| PGA_EN and then GAIN raised 190 ns before a sample is taken, 50 mV input, next whole frame against the one after | 0 LSB | 0 LSB | 0 LSB | 1 LSB (project) | pga_mode_change, transistors, extracted blocks |
| VDDA, VREFP and VREFN power at 200 kS/s, PGA on at 12 dB | 32.9 uW | | | 60 uW (project) | pga_power, transistors, extracted blocks |
| PGA current on, and off | 15.4 uA, 2.1 nA | | | | pga_power, extracted PGA |
| SNDR through the PGA, -1 dBFS at 1.0 kHz at 12 dB, lowest of 10 mismatch samples | 58.96 dB | 59.43 dB | 58.47 dB | 55 dB (project) | pga_model, extracted PGA |
| The same at 0 and 6 dB | 59.26 and 59.21 dB | 59.68 and 59.65 dB | 58.74 and 58.67 dB | | pga_model, extracted PGA |
| PGA output noise at 12 dB over its closed-loop band, estimate from .noise, largest | 0.35 mV rms | 0.29 mV rms | 0.41 mV rms | 0.4 mV (budget, missed at fast) | pga_model, PGA block run, extracted PGA |
| PGA closed-loop time constant at 12 dB on its load, largest | 358 ns | 480 ns | 265 ns | | pga_model, PGA block run, extracted PGA |

LSB is one code of the converter, except in the agreement rows, which use the specification's
LSB of 2 V / 1024 so that C_p shows. Offset is the fitted line's code at 0 V less 511.5, the
value of an ideal truncating converter. The model rows come from the error model (`model/`),
which takes its parameters from block simulations of the same netlists at each corner and
mismatch sample, and the comparator's noise in it is an estimate from `.noise`. Limits marked
"project" are rows of the project's own configuration. doc/datasheet.rst holds the same table
with the macro's pins, conditions and timing, and its plots.

The full scale is about ±0.95 V, not ±1.0 V, because top-plate sampling with 1 V references
gives 2 V·256/(262 + C_p) differential. C_p is 4.71 units at typical (arrays block run), and the
sampler's injection gain of about +0.6% brings the gain from 533.3 to the 537.4 codes a volt that
the linearity bench measures. Offset and gain are reported untrimmed. An input beyond full scale
gives code 0 or 1023, because every trial then decides the same way. Through the PGA the input
range at the pins is the full scale divided by the gain.

With the arrays, sampler and drivers drawn, the figures moved from those of the schematics
(revision 0208514) as follows.

| Figure, worst corner unless named | Schematics | Drawn | Why |
|---|---|---|---|
| C_p at typical, slow, fast | 9.63, 8.19, 11.43 units | 4.71, 4.06, 5.51 units | the schematic's 150 fF estimate of the array's top-plate wiring became 48.4 fF drawn and a 6 fF line between blocks; the drawn sampler adds about 35 fF a side with its pair on |
| Gain at typical | 546.1 codes/V | 537.4 codes/V | 256/(262 + C_p) rose by 1.8% with the smaller C_p; the injection gain rose from +0.51% to +0.64%, since the same switch charge lands on less capacitance |
| DNL, 10 samples | 0.154 LSB | 0.190 LSB | the drawn array's own carry error (up to 0.055 LSB at 255 to 256, `cdac_carry`) adds to the mismatch; the samples are new draws, since the netlist changed, and the comparator's offsets moved too (sigma 2.57 against 2.74 mV at typical) |
| SNDR, 10 samples | 60.09 dB | 60.08 dB | noise and R_on set it, and neither moved |
| Power at typical, PGA off | 4.82 uW | 5.18 uW | the references charge the extracted bottom-plate wiring every frame (97 fF to ground on B7 alone) |

With the PGA drawn, its figures moved from those of its schematic (CI's run of bc157ea) as follows.

| Figure, worst corner | Schematic PGA | Drawn PGA | Why |
|---|---|---|---|
| Phase margin, smallest loop | 72.1 deg (fast) | 67.4 deg (fast) | the network's wiring on the summing nodes and branch ends (about 2.5 deg at typical) and between the P and N units of its resistor row (about 2 deg) adds lag to the differential loop at 0 dB; the amplifier's common-mode sense tracks take 2.3 to 2.6 deg from the common-mode loop |
| Gain error at the pins, 5 mismatch samples | 0.47% | 0.69% | the drawn cells draw mismatch for devices of other names and order, so the samples are new draws; without mismatch the extracted and schematic network agree within 0.01% |
| Eight DC codes through the PGA at 12 dB from their fitted line | 1.36 LSB (fast) | 1.00 LSB (fast); typical rose from 0.42 to 0.68 LSB | single codes near a transition moved by one, and the fit rose at typical while it fell at fast, so no trend of the drawn PGA shows; the cause of each move was not traced |
| Output noise at 12 dB, estimate from .noise, 10 mismatch samples | 0.42 mV (fast) | 0.41 mV (fast) | the same sources; the drawn Miller capacitors carry 54 fF more wiring each, which may narrow the band a little, not checked apart |
| SNDR through the PGA at 12 dB, 10 mismatch samples | 58.36 dB (fast) | 58.47 dB (fast) | follows the noise |

![DNL and INL from the error model](doc/datasheet_dnl_inl.png)

![Spectrum of a -1 dBFS sine near Nyquist from the error model](doc/datasheet_spectrum.png)

The figures of the rows that name the extracted PGA, and of the rows that moved with it (the
linearity bench's mismatch samples, `final_residue` and `extension_settling`), come from a
clean-clone run of `.ci/run` of revision 35baad1 with an empty HOME on this revision's sign-off
machine, read from its run folders while it ran. That run had not ended when this was written:
it had finished every bench of the converter and the PGA, but none of its planted faults and none
of the blocks' configurations, so no verdict of it is quoted. Its figures equal those of CI's run
of revision bc157ea in every row not named above (the nominal converter, the model, power,
`power_up`, `pga_mode_change`, the logic and the flow), and the rows of the four earlier blocks'
own configurations are still bc157ea's. The PGA's own row comes from
`signoff run signoff/pga.toml` by hand on revision be33cbf, which ended SIGNOFF PASS with its
fault caught, in about 30 s. That run of bc157ea took 1659 s of wall time and ended SIGNOFF PASS for the converter
and for the four blocks then drawn, lock compared, with 84 tests passed.

The machine that signs off this revision runs the converter's decks four to five times as long
with eight runs at once (`linearity` 826 to 949 s a run against 174 to 220 s), and the drawn
PGA's network adds about 18% to each converter deck, so CI takes well over an hour here instead
of its 30 minutes. signoff/pending lists it, and doc/failures.rst has the measurements. A fault
reruns every sample of its row, in parallel (nine of nine runs at once, seen on a small
configuration), so a fault is aimed at a row of few runs, except `b7_bus_under_spine_model`, which
the specification's check on the model asks for and which costs thirty runs of about 23 s of the
converter's model alone. `.ci/run` prints the time of every run.

With PGA_EN low the PGA still adds about a third to each converter deck. The cost lies in its
transistors, each of which brings five internal nodes in the kit's models, and not in its
resistor units, which the kit's simulation models make plain resistors. The network's branch
switches became one device of one, two or four fingers and its output parking one NMOS a side
(66 transistors to 48), which took `linearity` at slow from 155.7 and 164.7 s to 151.7 and
146.0 s, run side by side by hand (doc/design_review.rst, R15). A two-frame deck of the drawn
converter at typical, by hand, took 50.2 s, 34.4 s with the PGA's outputs tied to MID in its
place, and 48.4 s with the PGA fed from an ideal MID, so MID's movement is not what costs.

Every logic output reaches ngspice through d_cosim, whose record of the outputs it has sent
starts as uninitialised memory, so a first rise that matches a stale 1 is never sent. That made
the first-frame codes of revision 8429fa1 follow the machine. The cosim wrapper drives every
output high and then low on the first clock edges, inside the start-up reset, so each bit is
sent once before the logic takes over (doc/failures.rst).

Layout
------

Every analog block is drawn in Magic from the PDK's device generators by a short script of its
own, and its extracted netlist, with the wiring capacitance that Magic extracts,
replaces its schematic in every bench of the converter and in every block run of the model.
Each block has its own make target, which builds in its own folder under `build/layout` and
replaces only its own GDS, and its own configuration with DRC in KLayout and Magic, LVS in
netgen and one row on the block alone. The PGA is drawn as its two leaves, the amplifier with its
bias and the feedback network with its switches, which `signoff/pga.toml` signs off together.
`make layout` builds all six.

| Block | Script | Target | Size | Own row, typical, slow, fast | Limit |
|---|---|---|---|---|---|
| revtap_core | `layout/revtap_core.tcl` | `make layout_core` | 81.2 x 41.5 um (3370 um²) | core_decision: 0, 0, 0 wrong decisions | 0 |
| revtap_cdac, placed twice | `layout/revtap_cdac.tcl` | `make layout_cdac` | 107.3 x 117.7 um (12919 um²) | cdac_carry: 0.046, 0.040, 0.055 LSB | 0.15 LSB |
| revtap_sampler | `layout/revtap_sampler.tcl` | `make layout_sampler` | 77.1 x 34.0 um (2621 um²) | sampler_skew: 0.26, 0.14, 0.30 ns | 2.5 ns |
| revtap_drivers | `layout/revtap_drivers.tcl` | `make layout_drivers` | 115.9 x 20.4 um (2364 um²) | drivers_crosstalk: 0.0024, 0.0047, 0.0012 LSB | 0.05 LSB |
| revtap_pga_amplifier | `layout/revtap_pga_amplifier.tcl` | `make layout_pga_amplifier` | 133.0 x 82.0 um (10908 um²) | pga_alone_phase_margin, with the network: 72.0, 76.9, 67.5 deg | 60 deg |
| revtap_pga_network | `layout/revtap_pga_network.tcl` | `make layout_pga_network` | 79.3 x 59.4 um (4710 um²) | (the same row) | |

The drawn blocks take 49,811 um² with both arrays, of which the PGA takes 15,618 um². The logic
is not drawn, and no top level is drawn, so the wiring between blocks stays as estimated loads in
`cells/revtap.spice` (6 fF on each top plate, 5 fF on each bottom-plate line, each with its length
beside it) and between the PGA's two leaves in `cells/revtap_pga.spice` (1 fF on each summing
node and 2 fF on each output, for leaves that abut).

**Core.** `layout/revtap_core_comparator.tcl` draws the strobe gate, the double-tail comparator,
its SR latch and output stage, `layout/revtap_core_taps.tcl` the string, the select drivers and
the tap switches, and `layout/revtap_core.tcl` places the two side by side, joins their supplies
and labels the ports. The input pair is split into four fingers a side in a common-centroid row
with a dummy at each end, the rest of the comparator is mirrored about one axis, and the 16
string units lie in one row with a dummy at each end.

**Arrays.** The 262 units of 3 x 3 um lie in a grid of 14 columns and 19 rows inside a ring of 70
dummy units tied to VSSA (a port of the cell). Every group is point-symmetric about the array's
centre, with B0 and BE on the central row either side of it. The top plates are joined by one
met4 strap a column and a spine above the array. The bottom plates run in met2 channels between
column pairs and in met3 buses below the array, and nothing of TOP lies over them. The top and
bottom rows extract about 0.1 fF more to TOP a unit than the inner rows, so their units are shared
among B7 to B4 to keep every carry within the row. That coupling follows the length of each
group's track in its channel and the straps' tail past the top row (doc/failures.rst), and is not
an effect of the edge itself. The drawn array adds 48.4 fF to its top plate
(2.29 units at typical), against the 150 fF of wiring that the schematic estimated.

**Sampler.** The direct pair lies in the lower band and the PGA pair in the upper one, each with
its gate drivers on the axis between the P and N sides, which are drawn by one procedure and
mirrored. Each NMOS switch and the well switches on its body sit in an isolated p-well, whose
deep n-well ring is tied to VDDA, above every node that the p-well reaches. Each PMOS switch is
four fingers of 4 um. The sampler adds about 35 fF to each top plate with its pair on and 18 fF
off, equal on the two sides within 0.1 fF.

**Drivers.** One slice of 7.8 um a bit, abutted from bit 7 to bit 0, holds the inverter and the
P and N drivers side by side. VREFP and VREFN run along the slices on met3, the DAC and bank inputs
enter from below, and every plate leaves at the edge that faces the arrays. The bank's decode,
reference switches and MID switches sit in a slice of their own at the end, the MID NMOS in an
isolated p-well whose deep n-well ring is tied to VDDA.

**PGA amplifier.** The two halves are mirrored about a horizontal axis. The input pair lies on the
axis in an ABBA row of half-width devices with a dummy at each end, with the tail units either
side, and the cascodes, sinks and PMOS loads follow in rows above and below. The bias, the
start-up and the common-mode error amplifier sit to the right of the core. On the left, each
Miller capacitor and sense capacitor lies over its half's nulling resistor and sense string, drawn
as snakes of the kit's generator whose lengths extract as the schematic's. The pins that meet the
network (INP, INN, OUTP, OUTN, SENSEP, SENSEN, MID, EN) leave at the left edge, and SENSEP and SENSEN
stay apart from OUTP and OUTN inside the cell, where the loop bench breaks the loop.

**PGA network.** The 88 resistor units and four dummies lie in one row of 92 bars. Each branch's
units lie together in the order 4r, 2r, r, R_f, the same for both sides, and within a branch the
sides alternate in pairs (P, P, N, N), which gave 1.5 deg more margin at 0 dB than alternating
unit by unit. The select logic and the switches lie in one row below, the switches at the right
edge beside the summing-node pins, and each summing node extracts 16.5 fF (SUMP) and 18.7 fF (SUMN),
none of it to an output.

![revtap_core layout](doc/revtap_core_layout.png)

![revtap_cdac layout](doc/revtap_cdac_layout.png)

![revtap_sampler layout](doc/revtap_sampler_layout.png)

![revtap_drivers layout](doc/revtap_drivers_layout.png)

![revtap_pga_amplifier layout](doc/revtap_pga_amplifier_layout.png)

![revtap_pga_network layout](doc/revtap_pga_network_layout.png)

The plots are made by `make layout_png` with `layout/plot_layout.py`. The sizes and the figures
of the own rows come from CI's `signoff run` of `signoff/core.toml`, `signoff/cdac.toml`,
`signoff/sampler.toml` and `signoff/drivers.toml` on revision bc157ea, where every block passed
DRC in KLayout and Magic and LVS in netgen, and each planted fault failed its row at every corner:
`b7_bus_under_spine` 1.35 to 1.87 LSB, `sampler_one_finger_pmos` 4.0 to 7.5 ns and
`drivers_source_via_missing` 78.5 LSB.

Testbenches
-----------

| Bench | Configuration | What it shows | Time a run |
|---|---|---|---|
| linearity | signoff/revtap.toml | eight DC inputs across the range, code error, fit error, gain and offset | 174 to 220 s |
| test_step | signoff/revtap.toml | two test frames on one held input, codes A, B and C of the second | 115 to 128 s |
| lsb_steps | signoff/revtap.toml | eight inputs one LSB apart across codes 508 to 515 | 178 to 187 s |
| final_residue | signoff/revtap.toml | one frame near 0 V, the top-plate difference left after bit 0 | 25 to 27 s |
| extension_settling | signoff/revtap.toml | BEP and BEN against their tap's quiet level at the strobes of bits 1 and 0 | 86 to 102 s |
| power | signoff/revtap.toml | supply, reference and logic power over three frames, string current | 92 s |
| sampler_hold | signoff/revtap.toml | sampler tracking, injection and hold droop | 7 to 10 s |
| sampler_ron | signoff/revtap.toml | the sampler's R_on from 0.35 to 1.35 V with both inputs at the level, and its spread on the array | under 1 s |
| model | signoff/revtap.toml | the converter's block runs at the corner and sample, then the error model's DNL, INL, SNDR, SFDR and ENOB | 34 to 53 s (CI's run of 35baad1) |
| pga_model | signoff/revtap.toml | the converter's block runs again, then the PGA's DC transfer, time constant and noise, and the SNDR through the PGA at 1 kHz at each gain | 89 to 133 s (CI's run of 35baad1) |
| agreement | signoff/revtap.toml | the test bank's top-plate step on the transistors against the model | 4 s |
| logic | signoff/revtap.toml | self-checking Icarus bench of `revtap_sar` around a converter model, and the reset test | 1 s |
| flow | signoff/revtap.toml | `revtap_sar` through the stock OpenROAD flow on sky130hd, slack at slow and fast with 5% derate, violations, power | 108 s |
| pga_loop | signoff/revtap.toml | PGA loop gain by double injection, differential loop at 0, 6 and 12 dB and common-mode loop, track and hold loads, closed-loop bandwidth, step overshoot | 10 to 15 s (CI's run of 35baad1) |
| pga_margin | signoff/pga.toml | the two extracted PGA leaves alone with one array a side lumped as kit MIM capacitors, loop gain by double injection of the differential loop at 0 dB and the common-mode loop at 0 and 12 dB | 1.1 to 1.4 s (`signoff run signoff/pga.toml`, by hand) |
| pga_startup | signoff/revtap.toml | PGA at 0 and 12 dB after a 10 us VDDA ramp and after PGA_EN rises, start-up time, current and output level | 12 to 16 s |
| pga_gain | signoff/revtap.toml | PGA alone with its load, DC transfer at each gain, gain at the pins, output common mode, open-loop gain | 26 s (wall, slow, `signoff sim`) |
| pga_linearity | signoff/revtap.toml | whole converter through the PGA, eight DC inputs each held for two frames (12 dB, and 0 and 6 dB at typical) | 362 to 389 s |
| pga_power | signoff/revtap.toml | macro power with the PGA on at 12 dB, PGA current on and off | 190 s |
| pga_mode_change | signoff/revtap.toml | PGA_EN and then GAIN raised 190 ns before a sample is taken, the frames after each change | 167 to 186 s |
| power_up | signoff/revtap.toml | supplies, references and input ramped from zero, RST_N released 2.06 us later, four frames read on DVALID with the DAC and EXT code beside each, in four cases (one a reset in a conversion) | 105 to 144 s |
| core | signoff/core.toml | the core alone with the arrays on its inputs, decisions on half an LSB | 7 to 8 s |
| cdac_carry | signoff/cdac.toml | the extracted array alone, each group's capacitance to TOP from one AC point, the DNL of every carry, C_p | under 1 s |
| sampler_skew | signoff/sampler.toml | the extracted sampler on lumped arrays, side capacitances from a ramp, R_on from 0.35 to 1.35 V for each pair, the skew of the P and N time constants, the injection residue after a line | about 11 s (wall, `signoff sim`) |
| drivers_crosstalk | signoff/drivers.toml | the extracted drivers on lumped arrays, every bit switched in turn, each static plate 125 ns after the edge referred to the top plate, settling | 10 to 11 s |
| model_check | benches/model_check.toml, outside CI | the macro's operating point with the PGA off and at 12 dB, every corner with 10 mismatch samples, rerun with the kit's model checks on (`make model_check`) | about 10 minutes with `JOBS=8` |
| drivers_settling | benches/crossings.toml | every bottom plate 100 ns after a DAC edge, the bank's time constants | 33 to 51 s |
| taps | benches/crossings.toml | BEP and BEN at each strobe over every extension code change, string current | 16 to 19 s |

Times are from the CI run of revision bc157ea above, with eight runs sharing the machine, except
where a row names another run. The machine that signs off this revision runs the same decks far
more slowly: in CI's run of 35baad1, with eight runs at once, `linearity` took 826 to 949 s,
`lsb_steps` 862 to 881 s, `test_step` 559 to 584 s and `pga_linearity` 1487 to 1545 s of ngspice
time (doc/failures.rst, CI's converter runs timed out). In the earlier run the times are
ngspice's time for the decks, and wall time for the four command benches (model, agreement,
logic, flow). `pga_gain`, `cdac_carry` and `sampler_skew` run DC or AC analyses, for which
ngspice prints no time, so their times are the wall time of `signoff sim`. Those of
`drivers_settling` and `taps` are from `make crossings`, with two runs at a time. A linearity run
took 75 to 80 s of ngspice time before the PGA was added, and 140 to 165 s with only the core
drawn. A `pga_linearity` run (sixteen frames, 80 us) takes 362 to 389 s, over the 3 minutes of
one core that the architecture gives its longest run.

`make crossings` runs the block benches, the drawn blocks' own benches, `core` and `lsb_steps` once at five crossings of the
corners (slow and hot, fast and cold, fast and hot at 1.7 V, and the passives against the
transistors). CI does not run them. doc/crossings.rst has the results.

Planted faults
--------------

Each `[[fault]]` of a configuration is a patch in `tests/faults/` that `signoff run` applies to a
copy of the project, and the row that it names must then fail.

| Fault | Slip | Row that must fail |
|---|---|---|
| crossed_extension | BEP and BEN crossed in the top netlist | final_residue |
| standard_threshold_sampler | the sampler's switches and well switches drawn as standard-threshold devices | sampler_on_resistance |
| test_bank_swapped | the test frame's bank moves swapped in the logic | logic_bench |
| strobe_over_integrator | a strobe strap on met5 across the comparator's integration capacitor | core_decision (signoff/core.toml) |
| b7_bus_under_spine | a B7 bar drawn under the array's top-plate spine | cdac_carry (signoff/cdac.toml) |
| sampler_one_finger_pmos | the direct pair's P-side PMOS switch drawn as one finger of 4 um instead of four | sampler_skew (signoff/sampler.toml) |
| drivers_source_via_missing | the via from bit 6's N-side NMOS source to VREFN left out | drivers_crosstalk (signoff/drivers.toml) |
| b7_bus_under_spine_model | the same B7 bar, judged on the error model | model_dnl |
| miller_capacitor_removed | the PGA's Miller capacitors drawn at 5 x 5 um instead of 24.5 x 24.5 um in the amplifier's layout | pga_phase_margin |
| startup_wrong_rail | the drain of the PGA bias's start-up device wired to bias_n instead of bias_p in the amplifier's layout, so every reference rests at zero current | pga_startup_current |
| nulling_resistor_shorted | a metal1 jumper across each nulling resistor of the PGA's amplifier | pga_alone_phase_margin (signoff/pga.toml) |

Tools
-----

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout
(its Python module draws the layout plot), the OpenROAD flow scripts under `$FLOW_HOME` with
OpenROAD and Yosys (whose built-in read_slang reads the SystemVerilog), GNU make, Python 3 with
NumPy and pytest (and matplotlib for the datasheet's plots, which CI does not make), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every miss on `signoff/pending`, which lists every figure that
is not met and every part of the specification that is not built yet.

On a fresh machine with these tools, the converter is run at the typical corner with

    make typical

It builds the RTL and the six drawn cells' layouts first. On a fresh clone of revision cf8d01f,
with only the core drawn, it took 173 s of wall time, with the linearity bench's five mismatch
samples. It was not timed again with the drawn blocks. The tests of the
measurement scripts and the error model pass with

    make test

`make signoff` runs the whole sign-off, and `.ci/run` builds everything from source, runs
`signoff run` on each configuration, prints `signoff/pending` and runs the tests.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| cells/ | one SPICE file a block (`revtap_pga.spice` holds the PGA's network, amplifier and bias), and the top netlist `revtap.spice` |
| rtl/ | SAR control and its d_cosim wrapper |
| model/ | the error model, its block decks and the entry of the `model` and `agreement` benches |
| flow/ | the logic's flow script, its configuration and constraints |
| benches/ | whole-converter ngspice decks, the core's bench, the sampler's hold deck and `measure.py`; `blocks/` holds the block benches and `crossings.toml` the crossings that run them; `logic/` holds the logic bench |
| layout/ | the core's Magic scripts and the plot script |
| sizing/ | gm/ID tables and the generator of `cells/revtap_cdac.spice` |
| signoff/ | sign-off configurations (`revtap.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| tests/ | pytest cases, their logs in `cases/` and planted faults in `faults/` |
| doc/ | datasheet and its plots (made by `make datasheet_png`), tester procedure, design review table, design failures, corner crossings and the layout plot |
