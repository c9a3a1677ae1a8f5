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

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| Largest code error, untrimmed | 29.3 LSB | 26.3 LSB | 33.3 LSB | 64 LSB | linearity |
| Fit error, eight DC inputs | 0.39 LSB | 0.49 LSB | 0.61 LSB | 1.5 LSB (typical) | linearity |
| Fit error, 5 mismatch samples, worst | 0.58 LSB | 0.58 LSB | 0.61 LSB | 2.5 LSB | linearity |
| Gain | 545.3 codes/V | 541.1 codes/V | 550.0 codes/V | reported | linearity |
| Full scale (512 codes over the gain) | ±0.939 V | ±0.946 V | ±0.931 V | reported | linearity |
| Test step, code B - code C | 24 | 24 | 24 | 22.5 to 25.5 | test_step |
| B - A and A - C | 12 and 12 | 12 and 12 | 12 and 12 | reported | test_step |
| Codes of eight inputs one LSB apart | 508 to 515 | 508 to 515 | 508 to 515 | consecutive | lsb_steps |
| Extension unit against its tap's quiet level at the strobe | | 1.87 mV (-20 C), 1.21 mV (85 C) | | 12 mV | extension_settling |
| Droop of a held full-scale sample over 42 cycles | 0.0010 mV | 0.0001 mV | 0.0013 mV | 0.49 mV | sampler_hold |
| VDDA, VREFP and VREFN power | 4.81 uW | | | 60 uW | power |
| of which VREFP and VREFN | 2.76 uW | | | | power |
| String current, in track | 1.80 uA | | | 2 uA (own row string_current) | power |
| VDDD power of the kit buffers | 0.094 uW | | | reported | power |
| Core alone, wrong decisions on 0.83 to 0.94 mV of either sign (half an LSB) | 0 | 0 | 0 | 0 | core (signoff/core.toml) |
| Core alone, falling clock to CMP | 4.4 ns | 5.7 ns | 3.6 ns | 125 ns half period | core (signoff/core.toml) |

The full scale is about ±0.94 V, not ±1.0 V, because top-plate sampling with 1 V references
gives 2 V·256/(262 + C_p) differential. The gain above 512 codes a volt shows C_p, about 10.6
units at typical, which the drawn core did not change (545.3 codes a volt on the schematic core
and on the extracted one). Offset and gain are reported untrimmed. An input beyond full scale
gives code 0 or 1023, because every trial then decides the same way.

`.ci/run` on a clean clone with an empty HOME took 777 s of wall time on the machine's eight
cores. Each linearity run (eight frames, 40 us) took 132 to 246 s of ngspice time with eight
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

| Bench | Configuration | What it shows | ngspice time a run |
|---|---|---|---|
| linearity | signoff/revtap.toml | eight DC inputs across the range, code error, fit error and gain | 132 to 246 s |
| test_step | signoff/revtap.toml | two test frames on one held input, codes A, B and C of the second | 81 to 106 s |
| lsb_steps | signoff/revtap.toml | eight inputs one LSB apart across codes 508 to 515 | 111 to 127 s |
| extension_settling | signoff/revtap.toml | BEP and BEN against their tap's quiet level at the strobes of bits 1 and 0 | 57 to 93 s |
| power | signoff/revtap.toml | supply, reference and logic power over three frames, string current | 64 s |
| sampler_hold | signoff/revtap.toml | sampler tracking, injection and hold droop | 2 s |
| core | signoff/core.toml | the core alone with the arrays on its inputs, decisions on half an LSB | 11 to 12 s |
| drivers_settling | benches/crossings.toml | every bottom plate 100 ns after a DAC edge, the bank's time constants | 33 to 51 s |
| sampler_ron | benches/crossings.toml | the sampler's R_on from 0.35 to 1.35 V and its spread on the array | under 1 s |
| taps | benches/crossings.toml | BEP and BEN at each strobe over every extension code change, string current | 16 to 19 s |

The times of the first seven are from the CI run above, with eight runs sharing the machine, and
those of the block benches from `make crossings`, with two.

`make crossings` runs the block benches, `core` and `lsb_steps` once at five crossings of the
corners (slow and hot, fast and cold, fast and hot at 1.7 V, and the passives against the
transistors). CI does not run them. doc/crossings.rst has the results.

Tools
-----

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout
(its Python module draws the layout plot), GNU make, Python 3 with NumPy and pytest, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every miss on `signoff/pending`, which lists every figure that
is not met and every part of the specification that is not built yet.

On a fresh machine with these tools, the converter is run at the typical corner with

    make typical

and the measurement scripts' tests pass with

    make test

`make signoff` runs the whole sign-off, and `.ci/run` builds everything from source, runs
`signoff run` on each configuration, prints `signoff/pending` and runs the tests.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist `revtap.spice` |
| rtl/ | SAR control and its d_cosim wrapper |
| benches/ | whole-converter ngspice decks, the core's bench, the sampler's hold deck and `measure.py`; `blocks/` holds the block benches and `crossings.toml` the crossings that run them |
| layout/ | the core's Magic scripts and the plot script |
| sizing/ | gm/ID tables and the generator of `cells/revtap_cdac.spice` |
| signoff/ | sign-off configurations (`revtap.toml` for the converter, `core.toml` for the drawn core), the locked limits and the pending list |
| tests/ | pytest cases, their logs in `cases/` and planted faults in `faults/` |
| doc/ | design review table, design failures, corner crossings and the layout plot |
