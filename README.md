revtap
======

revtap is a 10-bit differential SAR ADC macro on SKY130 for a wearable ECG and PPG acquisition
chip. It samples at 200 kS/s from a 4 MHz clock, runs from 1.7 to 1.9 V over -20 to 85 C, and
converts a ±1.0 V differential input centred on 0.85 V against references of 1.35 V and 0.35 V
supplied from outside. Each side has a binary array of cap_mim_m3_1 units sampled on its top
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

Every figure below comes from the schematic netlists (no layout is drawn yet), in the
`signoff run signoff/revtap.toml` of `.ci/run` on a clean clone, with the bench and corner named in each
row. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -20 C, high R and C) and fast
(ff, 1.9 V, 85 C, low R and C). Rows without a sample count have no mismatch.

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| Largest code error, untrimmed | 29.3 LSB | 26.3 LSB | 33.3 LSB | 64 LSB | linearity |
| Fit error, eight DC inputs | 0.39 LSB | 0.49 LSB | 0.61 LSB | 1.5 LSB (typical) | linearity |
| Fit error, 5 mismatch samples, worst | 0.61 LSB over all corners | | | 2.5 LSB | linearity |
| Gain | 545.3 codes/V | 541.1 codes/V | 550.0 codes/V | reported | linearity |
| Test step, code B - code C | 24 | 24 | 24 | 22.5 to 25.5 | test_step |
| B - A and A - C | 12 and 12 | 12 and 12 | 12 and 12 | reported | test_step |
| Codes of eight inputs one LSB apart | 508 to 515 | 508 to 515 | 508 to 515 | consecutive | lsb_steps |
| Extension unit against its tap at the strobe | | 0.0024 mV (-20 C), 0.0020 mV (85 C) | | 12 mV | extension_settling |
| Droop of a held full-scale sample over 42 cycles | 0.0010 mV | 0.0001 mV | 0.0013 mV | 0.49 mV | sampler_hold |
| VDDA, VREFP and VREFN power | 12.2 uW | | | 60 uW | power |
| of which VREFP and VREFN | 10.5 uW | | | | power |
| VDDD power of the kit buffers | 0.079 uW | | | reported | power |

The full-scale input is about ±0.94 V because of the top-plate parasitic capacitance, which
shows as the gain above 512 codes a volt. Offset and gain are reported untrimmed.

One linearity run (eight frames, 40 us) took 108 s of ngspice time on one core of an otherwise
idle machine (the typical deck as `signoff` writes it, with the options of
`signoff/revtap.toml`, run alone). In `.ci/run` on a clean clone, with eight runs sharing the machine's eight cores,
each linearity run took 304 to 411 s, and the whole of CI took 1572 s (26 minutes). `.ci/run`
prints the time of every run.

Tools
-----

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make, Python 3 with
NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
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
| benches/ | whole-converter ngspice decks, the sampler's hold deck and `measure.py`; `blocks/` holds block benches that run at typical with `ngspice -b` from that folder |
| sizing/ | gm/ID tables and the generator of `cells/revtap_cdac.spice` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their logs in `cases/` and planted faults in `faults/` |
| doc/ | design review table and design failures |
