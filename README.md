revtap
======

revtap is a 10-bit differential SAR ADC macro on SKY130 for a wearable ECG and PPG acquisition
chip. It samples at 200 kS/s from a 4 MHz clock, runs from 1.7 to 1.9 V over -20 to 85 C, and
converts a differential input centred on 0.85 V (about ±0.94 V full scale, see Results) against
references of 1.35 V and 0.35 V supplied from outside. Each side has a binary array of cap_mim_m3_1 units sampled on its top
plate. Bits 9 to 2 come from the binary capacitors, and bits 1 and 0 from one extension unit
whose bottom plate is driven from the taps of a res_high_po string. A test bank of 2 + 4 units
gives a known 24-code step that a tester checks without a precision source.

```
            VREFP  VREFN                                   VDDD
              |      |                                      |
   VINP --+  +------------------+    BP[7:0] BEP BTP2 BTP4  |
          |  | revtap_drivers   |--------------+            |
   VINN --+  +------------------+              |            |
          |        ^ DAC, BANK_UP/DN           v            |
   +---------------+    +----------------+  +--------------+ |
   | revtap_sampler|--->| revtap_cdac P,N|  | revtap_core  | |
   | (SAMPLE)      |TOPP| 262 units each |->| comparator,  | |
   +---------------+TOPN+----------------+  | string, taps |--> CMP
          ^                     ^           +--------------+ |
          |                     | BEP, BEN       ^ CLK, CMP_EN, EXT[3:0]
          |                     +----------------+           |
   +---------------------------------------------------------+-----+
   | revtap_sar (SystemVerilog, d_cosim in the benches), kit buffers |
   +------------------------------------------------------------------+
        CLK RST_N EN TEST                   DOUT[9:0] DVALID DTAG[1:0]
```

Results
-------

Every figure below comes from `.ci/run` on a clean clone of this revision (its `signoff run` of
`signoff/revtap.toml` and `signoff/core.toml`), with the bench and corner named in each row. In every bench the comparator, string and tap
switches (`revtap_core`) are simulated from their extracted layout, with the wiring capacitance
that Magic extracts. The arrays, sampler and drivers are still schematics with estimated wire
loads. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -20 C, high R and C) and fast
(ff, 1.9 V, 85 C, low R and C). Rows without a sample count have no mismatch.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Gain, untrimmed | 545.3 codes/V | 541.1 codes/V | 550.0 codes/V | | linearity, transistors, extracted core |
| Gain error against 512 codes/V | +6.5% | +5.7% | +7.4% | | linearity, transistors, extracted core |
| Full scale (512 codes over the gain) | ±0.939 V | ±0.946 V | ±0.931 V | ±1.0 V, not met (see below) | linearity, transistors, extracted core |
| Full scale from C_p alone, 256/(262 + C_p) V | ±0.944 V | ±0.949 V | ±0.938 V | | model, 10 mismatch samples |
| Top-plate parasitic C_p | 9.17 units | 7.77 units | 10.92 units | | agreement, arrays block run |
| Sampler injection, gain part | +0.51% | +0.30% | +0.72% | | sampler_hold, transistors, schematic sampler and lumped arrays |
| Offset at 0 V | +0.05 LSB | +0.05 LSB | +0.04 LSB | | linearity, transistors, extracted core |
| Offset at 0 V, 5 mismatch samples, range | -2.58 to +3.92 LSB | -2.45 to +3.93 LSB | -2.71 to +4.04 LSB | | linearity, transistors, extracted core |
| Largest distance of the eight DC codes from the ideal code, untrimmed | 29.3 LSB | 26.3 LSB | 33.3 LSB | 64 LSB | linearity, transistors, extracted core |
| Largest distance of the eight DC codes from their fitted line | 0.39 LSB | 0.49 LSB | 0.61 LSB | 1.5 LSB (typical) | linearity, transistors, extracted core |
| The same, 5 mismatch samples, largest | 0.58 LSB | 0.58 LSB | 0.61 LSB | 2.5 LSB | linearity, transistors, extracted core |
| Codes of eight inputs one LSB apart | 508 to 515 | 508 to 515 | 508 to 515 | consecutive (project) | lsb_steps, transistors, extracted core |
| DNL, largest magnitude, 10 mismatch samples | 0.138 LSB | 0.135 LSB | 0.140 LSB | 0.6 LSB | model |
| INL, largest magnitude, 10 mismatch samples | 0.109 LSB | 0.118 LSB | 0.107 LSB | | model |
| SNDR at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples | 60.34 dB | 60.37 dB | 60.10 dB | 55 dB (58 dB stretch) | model |
| SFDR at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples | 78.1 dB | 76.2 dB | 79.3 dB | 72 dB (stretch) | model |
| ENOB at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples | 9.73 | 9.74 | 9.69 | | model |
| Test step, code B - code C | 24 | 24 | 24 | 22.5 to 25.5 | test_step, transistors, extracted core |
| B - A and A - C | 12 and 12 | 12 and 12 | 12 and 12 | | test_step, transistors, extracted core |
| Codes A, B and C near 0 V | 514, 526, 502 | 514, 526, 502 | 514, 526, 502 | | test_step, transistors, extracted core |
| Top-plate step of the test bank, model and transistors | 11.325 and 11.327 LSB | 11.383 and 11.385 LSB | 11.252 and 11.253 LSB | | agreement, model against transistors, extracted core |
| Difference of the two steps (agreement) | 0.0021 LSB | 0.0019 LSB | 0.0016 LSB | 0.25 LSB | agreement, model against transistors, extracted core |
| Extension unit against its tap's quiet level at the strobe of bits 1 and 0 | | 1.87 mV (-20 C), 1.21 mV (85 C) | | 12 mV | extension_settling, transistors, extracted core |
| Droop of a held full-scale sample over 42 cycles | 0.0010 mV | 0.0001 mV | 0.0013 mV | 0.49 mV (project) | sampler_hold, transistors, schematic sampler and lumped arrays |
| Comparator offset over 10 mismatch samples, sigma and largest | 2.89 mV, 4.88 mV | 2.93 mV, 4.94 mV | 2.90 mV, 4.94 mV | | model, comparator block run on the extracted core |
| Comparator noise, input-referred, estimate from .noise | 0.20 mV rms | 0.17 mV rms | 0.24 mV rms | | model, 10 mismatch samples |
| Sampler R_on from 0.35 to 1.35 V, 10 mismatch samples | 343 to 429 Ohm | 359 to 567 Ohm | 324 to 397 Ohm | | model, sampler block run, schematic sampler |
| Side capacitance times R_on spread, largest | 0.45 ns | 1.31 ns | 0.32 ns | | model, sampler block run, schematic sampler |
| VDDA, VREFP and VREFN power at 200 kS/s | 4.81 uW | | | 60 uW | power, transistors, extracted core |
| of which VREFP and VREFN | 2.76 uW | | | | power, transistors, extracted core |
| String current in track | 1.80 uA | | | 2 uA (project) | power, transistors, extracted core |
| VDDD power of the kit buffers | 0.094 uW | | | | power, transistors, extracted core |
| Routed logic power at 4 MHz (tt, 1.8 V, 25 C library) | 13.8 uW | | | | flow, routed netlist |
| Routed logic, worst setup and hold slack with 5% derate | | 21.23 ns, 0.282 ns | 23.19 ns, 0.197 ns | 0 ns | flow, slow and fast libraries |
| Routed logic, routing and antenna violations | 0 | | | 0 | flow, routed layout |
| Logic bench failed checks, and outputs unknown after reset | 0 and 0 | | | 0 and 0 | logic, RTL in Icarus |
| Core area | 3370 um² (81.2 x 41.5 um) | | | | core (signoff/core.toml), drawn layout |
| Core alone, wrong decisions on half an LSB of either sign | 0 | 0 | 0 | 0 (project) | core (signoff/core.toml), extracted layout |
| Core alone, falling clock to CMP | 4.4 ns | 5.7 ns | 3.6 ns | | core (signoff/core.toml), extracted layout |

LSB is one code of the converter, except in the agreement rows, which use the specification's
LSB of 2 V / 1024 so that C_p shows. Offset is the fitted line's code at 0 V less 511.5, the
value of an ideal truncating converter. The model rows come from the error model (`model/`),
which takes its parameters from block simulations of the same netlists at each corner and
mismatch sample, and the comparator's noise in it is an estimate from `.noise`. Limits marked
"project" are rows of the project's own configuration. doc/datasheet.rst holds the same table
with the macro's pins, conditions and timing, and its plots.

The full scale is about ±0.94 V, not ±1.0 V, because top-plate sampling with 1 V references
gives 2 V·256/(262 + C_p) differential. C_p is 9.17 units at typical (arrays block run), and the
sampler's injection gain of about +0.5% brings the gain from 542.3 to the 545.3 codes a volt
that the linearity bench measures. The drawn core did not change the gain (545.3 codes a volt on
the schematic core and on the extracted one). Offset and gain are reported untrimmed. An input
beyond full scale gives code 0 or 1023, because every trial then decides the same way.

![DNL and INL from the error model](doc/datasheet_dnl_inl.png)

![Spectrum of a -1 dBFS sine near Nyquist from the error model](doc/datasheet_spectrum.png)

`.ci/run` on a clean clone of revision 77f6999 with an empty HOME took 531 s of wall time on the
machine's eight cores and ended SIGNOFF PASS for both configurations, with every figure above.
Each linearity run (eight frames, 40 us) took 75 to 80 s of ngspice time with eight
runs sharing the machine. `.ci/run` prints the time of every run.

The core layout
---------------

`revtap_core` is drawn in Magic from the PDK's device generators by three short scripts:
`layout/revtap_core_comparator.tcl` (the strobe gate, the double-tail comparator, its SR latch and
output stage), `layout/revtap_core_taps.tcl` (the string, the select drivers and the tap switches)
and `layout/revtap_core.tcl`, which places the two side by side, joins their supplies and labels
the ports. `make layout` writes `build/layout/revtap_core.gds`. The input pair is split into four
fingers a side in a common-centroid row with a dummy at each end, the rest of the comparator is
mirrored about one axis, and the 16 string units lie in one row with a dummy at each end. The
core measures 81.2 x 41.5 um (3370 um² in `signoff run signoff/core.toml`), which passes the
kit's DRC in KLayout and Magic and matches its schematic in netgen.

![revtap_core layout](doc/revtap_core_layout.png)

The plot is made by `make layout_png` with `layout/plot_layout.py`.

Testbenches
-----------

| Bench | Configuration | What it shows | Time a run |
|---|---|---|---|
| linearity | signoff/revtap.toml | eight DC inputs across the range, code error, fit error, gain and offset | 75 to 80 s |
| test_step | signoff/revtap.toml | two test frames on one held input, codes A, B and C of the second | 49 to 51 s |
| lsb_steps | signoff/revtap.toml | eight inputs one LSB apart across codes 508 to 515 | 72 to 73 s |
| extension_settling | signoff/revtap.toml | BEP and BEN against their tap's quiet level at the strobes of bits 1 and 0 | 36 to 37 s |
| power | signoff/revtap.toml | supply, reference and logic power over three frames, string current | 39 s |
| sampler_hold | signoff/revtap.toml | sampler tracking, injection and hold droop | 2 s |
| model | signoff/revtap.toml | block runs at the corner and sample, then the error model's DNL, INL, SNDR, SFDR and ENOB | 10 to 14 s |
| agreement | signoff/revtap.toml | the test bank's top-plate step on the transistors against the model | 2 to 3 s |
| logic | signoff/revtap.toml | self-checking Icarus bench of `revtap_sar` around a converter model, and the reset test | 1 s |
| flow | signoff/revtap.toml | `revtap_sar` through the stock OpenROAD flow on sky130hd, slack at slow and fast with 5% derate, violations, power | 85 s |
| core | signoff/core.toml | the core alone with the arrays on its inputs, decisions on half an LSB | 5 to 6 s |
| drivers_settling | benches/crossings.toml | every bottom plate 100 ns after a DAC edge, the bank's time constants | 33 to 51 s |
| sampler_ron | benches/crossings.toml | the sampler's R_on from 0.35 to 1.35 V and its spread on the array | under 1 s |
| taps | benches/crossings.toml | BEP and BEN at each strobe over every extension code change, string current | 16 to 19 s |

All but the block benches' times are from the CI run above, with eight runs sharing the
machine: ngspice's time for the decks, and wall time for the four command benches (model,
agreement, logic, flow). Those of the block benches are from `make crossings`, with two runs at
a time.

`make crossings` runs the block benches, `core` and `lsb_steps` once at five crossings of the
corners (slow and hot, fast and cold, fast and hot at 1.7 V, and the passives against the
transistors). CI does not run them. doc/crossings.rst has the results.

Planted faults
--------------

Each `[[fault]]` of a configuration is a patch in `tests/faults/` that `signoff run` applies to a
copy of the project, and the row that it names must then fail.

| Fault | Slip | Row that must fail |
|---|---|---|
| crossed_extension | BEP and BEN crossed in the top netlist | consecutive_codes |
| standard_threshold_sampler | standard-threshold devices back in the sampler | model_sndr |
| test_bank_swapped | the test frame's bank moves swapped in the logic | logic_bench |
| strobe_over_integrator | a strobe strap on met5 across the comparator's integration capacitor | core_decision (signoff/core.toml) |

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

and the tests of the measurement scripts and the error model pass with

    make test

`make signoff` runs the whole sign-off, and `.ci/run` builds everything from source, runs
`signoff run` on each configuration, prints `signoff/pending` and runs the tests.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist `revtap.spice` |
| rtl/ | SAR control and its d_cosim wrapper |
| model/ | the error model, its block decks and the entry of the `model` and `agreement` benches |
| flow/ | the logic's flow script, its configuration and constraints |
| benches/ | whole-converter ngspice decks, the core's bench, the sampler's hold deck and `measure.py`; `blocks/` holds the block benches and `crossings.toml` the crossings that run them; `logic/` holds the logic bench |
| layout/ | the core's Magic scripts and the plot script |
| sizing/ | gm/ID tables and the generator of `cells/revtap_cdac.spice` |
| signoff/ | sign-off configurations (`revtap.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| tests/ | pytest cases, their logs in `cases/` and planted faults in `faults/` |
| doc/ | datasheet and its plots (made by `make datasheet_png`), tester procedure, design review table, design failures, corner crossings and the layout plot |
