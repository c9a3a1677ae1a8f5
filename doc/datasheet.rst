revtap datasheet
================

revtap is a 10-bit differential SAR ADC macro on SKY130. It converts at 200 kS/s from a 4 MHz
clock, runs from 1.7 to 1.9 V over -20 to 85 C, and takes a differential input centred on
0.85 V against references of 1.35 V (VREFP) and 0.35 V (VREFN) supplied from outside. The
full-scale input is about ±0.95 V.

Each side (P and N) has one array of 262 cap_mim_m3_1 units of 3 x 3 um, sampled on the top
plates. Bits 9 to 2 come from binary groups of 128 to 1 units. Bits 1 and 0 come from a
sub-reference extension: one further unit whose bottom plate is driven from the taps of a
res_high_po string between the references, so it steps in quarters of the reference. A series
bridge capacitor is not used, because it brings a parasitic gain error and uneven reset charge.
A test bank of 2 + 4 units sits on the string midpoint (MID) in normal operation. Moved to the
references in test mode, it shifts a held sample by 12 codes each way, a known step of 24 codes
that a tester can check without a precision source.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Content
   * - revtap_sampler
     - Two pairs of transmission gates of low-threshold devices with switched wells, gates swung
       from VSSA to VDDA, one pair from VINP and VINN and one from the PGA. PGA_EN selects the
       pair that SAMPLE closes. Drawn, 77.1 x 34.0 um, the P and N sides mirrored.
   * - revtap_cdac
     - One side's array: binary groups of 128 to 1 units, the extension unit (BE) and the test
       bank (BT2, BT4), each unit its own instance. Drawn, 107.3 x 117.7 um, common-centroid
       inside a ring of dummy units on VSSA.
   * - revtap_drivers
     - Bottom-plate inverters between VREFP and VREFN, and the three-level bank drivers. Drawn,
       115.9 x 20.4 um, one slice a bit.
   * - revtap_core
     - Double-tail dynamic comparator with SR latch, the string of 16 res_high_po units with
       taps T1, MID and T3, and the tap switches to BEP and BEN, drawn as one layout, 81.2 x 41.5 um
   * - revtap_pga
     - Input PGA: fully differential inverting amplifier with res_high_po feedback, gains of 1,
       2 and 4, a two-stage Miller amplifier with continuous-time common-mode feedback to MID and
       a self-biased reference
   * - revtap_sar
     - Frame counter and successive-approximation register. Every output reaches the analog
       blocks through a kit buffer (sky130_fd_sc_hd__buf_2) on VDDD, and CMP enters it through
       sky130_fd_sc_hd__buf_1.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog in
     - Input, 0.35 to 1.35 V each, common mode 0.85 V
   * - VREFP, VREFN
     - analog in
     - References, 1.35 V and 0.35 V
   * - VDDA, VSSA
     - supply
     - Analog supply of the comparator, sampler and switch drives
   * - VDDD, VSSD
     - supply
     - Logic and its kit buffers
   * - CLK
     - in
     - 4 MHz, 50% duty
   * - RST_N
     - in
     - Reset, active low. Asserted asynchronously, released through two flip-flops on CLK.
   * - EN
     - in
     - Run. Sampled at the start of a frame.
   * - TEST
     - in
     - Test mode. Sampled at the start of a frame.
   * - PGA_EN
     - in, static
     - 1: the sampler takes the PGA's outputs. 0: the PGA is off and the sampler takes VINP and
       VINN.
   * - GAIN1, GAIN0
     - in, static
     - PGA gain: 00 is 0 dB, 01 is 6 dB, 10 and 11 are 12 dB
   * - DOUT[9:0]
     - out
     - Code, offset binary
   * - DVALID
     - out
     - High for one cycle when DOUT is updated
   * - DTAG[1:0]
     - out
     - 0 in a normal frame, 1 to 3 for codes A to C of a test frame

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typical
     - Max
   * - VDDA, VDDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - VREFP
     -
     - 1.35 V
     -
   * - VREFN
     -
     - 0.35 V
     -
   * - Input common mode
     -
     - 0.85 V
     -
   * - CLK frequency
     -
     - 4 MHz
     -
   * - Conversion rate (20 cycles a frame)
     -
     - 200 kS/s
     -

The benches drive VINP and VINN through 1 kOhm each, VREFP and VREFN through 100 Ohm, and CLK
with 2 ns edges through 50 Ohm. The sign-off corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA and VDDD
     - Temperature
     - R and C
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.7 V
     - -20 C
     - high
   * - fast
     - ff
     - 1.9 V
     - 85 C
     - low

Transfer function
-----------------

The comparator output CMP is high when TOPP is above TOPN at the strobe, which keeps the bit
under trial. The switching is complementary: a code bit at 1 puts its P-side group on VREFN and
its N-side group on VREFP, so the top-plate common mode stays at 0.85 V. The sampling pattern is
code 512, and bit 9 is decided without switching. The extension unit's bottom plate follows the
last two bits (k = 2·b1 + b0):

.. list-table::
   :header-rows: 1

   * - Side
     - k = 0
     - k = 1
     - k = 2
     - k = 3
   * - P (BEP)
     - VREFP (1.35 V)
     - T3 (1.10 V)
     - MID (0.85 V)
     - T1 (0.60 V)
   * - N (BEN)
     - VREFN (0.35 V)
     - T1 (0.60 V)
     - MID (0.85 V)
     - T3 (1.10 V)

With C_p the parasitic capacitance on one top plate in units and V_ref = VREFP - VREFN, the code
is D = 512 + V_in·512/(g·V_ref) with g = 256/(262 + C_p), truncated. The full-scale input is
therefore ±g·V_ref, about ±0.95 V, and not the specification's ±1.0 V, because top-plate
sampling with 1 V references gives 2 V·256/(262 + C_p) differential (finding R10 of the design
review findings). No arrangement of this architecture reaches ±1.0 V. Offset and gain are given
untrimmed. An input beyond full scale gives code 0 or 1023, because every trial then decides the
same way.

Frame timing
------------

The logic is synchronous to CLK. In each conversion cycle the DAC is switched on the rising edge
and the comparator is strobed on the falling edge, so the DAC and the extension unit have 125 ns
to settle. The decision is held in the comparator's latch and read on the next rising edge.
Cycles are counted from the start of a frame.

.. list-table:: Normal frame (TEST low), 20 cycles
   :header-rows: 1
   :widths: 15 85

   * - Cycles
     - Activity
   * - 0 to 7
     - Track (SAMPLE high), DAC at the sampling pattern, bank on MID
   * - 8 to 17
     - Bits 9 to 0, one a cycle. Bits 1 and 0 move the extension unit.
   * - 18
     - DOUT updated, DVALID high, DTAG = 0
   * - 19
     - Idle, DAC back at the sampling pattern

.. list-table:: Test frame (TEST high), 42 cycles
   :header-rows: 1
   :widths: 15 85

   * - Cycles
     - Activity
   * - 0 to 7
     - Track, bank on MID
   * - 8 to 17
     - Conversion A, bank on MID
   * - 18
     - Code A out with DTAG = 1. DAC back to the sampling pattern, bank up.
   * - 19 to 28
     - Conversion B
   * - 29
     - Code B out with DTAG = 2. DAC back to the sampling pattern, bank down.
   * - 30 to 39
     - Conversion C
   * - 40
     - Code C out with DTAG = 3. Bank back to MID.
   * - 41
     - Idle, DAC back at the sampling pattern

The DAC returns to the sampling pattern a cycle before SAMPLE rises, so the arrays' return step
has settled before the sampler connects them to the input or to the PGA. The DAC holds the last
code while it is put out.

EN and TEST are sampled at the start of each frame. With EN low the converter finishes its frame
and waits in track. RST_N returns the logic to that waiting state at once, in the middle of a
conversion too. Its release passes through two flip-flops on CLK, so the first frame starts on the
third rising edge of CLK after RST_N rises, and its code comes out with DVALID 18 cycles later.
DOUT holds its code until the next DVALID.

Power-up and valid frames
-------------------------

The references and the input must stay at or below VDDA while the supplies rise, because VREFP
above VDDA forward-biases the PMOS wells of the bottom-plate drivers. Raising VREFP, VREFN and the
inputs together with VDDA, or after it, meets this. RST_N is held low until the supplies are up
and then released at any moment, since the release synchronizer takes care of its timing.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - First valid frame
   * - Power-up: supplies, references and input ramped from zero over 10 us, RST_N released 2.06 us later
     - The first frame after RST_N rises, direct or through the PGA at 12 dB
   * - RST_N pulsed low for 1 us, also in the middle of a conversion
     - The first frame after RST_N rises. The interrupted frame puts no code out.
   * - PGA_EN or GAIN changed
     - The second frame whose track phase starts after the change. The frames before it must be
       discarded, since with a large input the first of them was seen several codes off at slow.

The ``power_up`` bench checks the first two rows at every corner: the codes of frames 1 and 2
after the release must equal that of frame 4 within 1 LSB, with DOUT equal to the code that the
DAC and EXT hold at the end of each conversion. ``pga_mode_change`` holds a 50 mV input, raises
PGA_EN and then GAIN 190 ns before a sample is taken, the latest moment of a track phase, and
compares the next whole frame with the one after it. Their figures are in the results below.

Test mode
---------

In a test frame one held sample is converted three times: code A with the bank on MID, code B
with the bank up (P side on VREFP, N side on VREFN) and code C with the bank down. Each move
shifts the top-plate difference by 6·V_ref/(262 + C_p), which is 12 codes whatever C_p is, so a
good DAC gives B - A = A - C = 12 and B - C = 24. The step is valid only while all three codes
stay inside 0 to 1023, so code A must lie in 12 to 1011. The pass bands, the input set-up and
the sweep that checks bits 2 to 0 are given in the tester procedure for the TEST pin.

Input PGA
---------

The PGA is a fully differential inverting amplifier between VINP, VINN and the sampler. Each side
has input branches of 4R, 2R and R from its input pin to a summing node and R_f = 4R from the
opposite output, with R = 100 kOhm made of four 25 kOhm units of 0.35 um res_high_po. No unit
carries more than 30 mV at full scale, because the kit's device model bends each instance by about
-0.85%/V of its own voltage. The kit's simulation models, which every bench uses, leave that
voltage coefficient out, so no bench sees it. One branch is closed at a time by a transmission
gate on the summing-node side, where the voltage stays at the common mode. The branch gates are
one gate of one, two or four fingers, in step with their branch's conductance, and a one-finger
gate sits in series with R_f, so the switch drops cancel in the gain. The amplifier is a two-stage Miller amplifier
with a cascoded low-threshold NMOS input pair, a PMOS common-source second stage at about 6 uA a
side, a 1.2 pF Miller capacitor with a nulling resistor a side, and continuous-time common-mode
feedback of the outputs to MID through 1 MOhm sense resistors. A beta-multiplier reference with
a start-up circuit biases it, and a detector pulls the second stage on whenever the output common
mode lies below about 0.45 V, so the PGA cannot rest with both outputs low. With PGA_EN low every
bias is off and each output is held on MID by one long NMOS, inside the range that the unselected
sampler pair blocks. The PGA is drawn as two cells that abut, the amplifier with its bias
(10908 um²) and the feedback network with its switches (4710 um²), and every figure below comes
from their extracted netlists.

.. list-table:: Modes
   :header-rows: 1
   :widths: 15 15 25 45

   * - PGA_EN
     - GAIN[1:0]
     - Mode
     - Path
   * - 0
     - any
     - bypass
     - VINP and VINN straight to the sampler, PGA off
   * - 1
     - 00
     - 0 dB
     - gain 1, branch 4R
   * - 1
     - 01
     - 6 dB
     - gain 2, branch 2R
   * - 1
     - 10, 11
     - 12 dB
     - gain 4, branch R

The input range at the pins is the converter's full scale divided by the gain, about ±0.95 V,
±0.48 V and ±0.24 V differential. PGA_EN and GAIN are static pins, and codes are valid from
the second frame whose track phase starts after a change (Power-up and valid frames). The PGA's
closed-loop bandwidth limits the signal band above the ECG and PPG band, and the figures below
give it at each gain.

.. list-table:: PGA, extracted, from CI's sign-off run
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - Typical
     - Slow
     - Fast
     - Bench
   * - Gain at the pins, 0 dB, 5 mismatch samples
     - 0.9959 to 1.0005
     - 0.9958 to 1.0002
     - 0.9958 to 1.0005
     - pga_gain
   * - Gain at the pins, 6 dB, 5 mismatch samples
     - 1.9865 to 2.0025
     - 1.9863 to 2.0021
     - 1.9865 to 2.0025
     - pga_gain
   * - Gain at the pins, 12 dB, 5 mismatch samples
     - 3.9791 to 4.0096
     - 3.9777 to 4.0109
     - 3.9789 to 4.0089
     - pga_gain
   * - Closed-loop bandwidth, 0, 6 and 12 dB, track load
     - 1.57, 0.85, 0.45 MHz
     - 1.13, 0.63, 0.35 MHz
     - 2.17, 1.16, 0.60 MHz
     - pga_loop
   * - Output noise over the closed-loop band, 0, 6 and 12 dB, estimate from .noise, largest of 10 samples
     - 0.31, 0.32, 0.35 mV rms
     - 0.26, 0.27, 0.29 mV rms
     - 0.37, 0.38, 0.41 mV rms
     - pga_model
   * - SNDR, -1 dBFS at 1.0 kHz, 0, 6 and 12 dB, lowest of 10 samples
     - 59.26, 59.21, 58.96 dB
     - 59.68, 59.65, 59.43 dB
     - 58.74, 58.67, 58.47 dB
     - pga_model
   * - PGA start-up to within 10% of the running level, after a VDDA ramp or PGA_EN, 0 and 12 dB
     - 1.76 us
     - 1.30 to 1.48 us
     - 1.60 to 1.84 us
     - pga_startup
   * - PGA current, on and off
     - 15.4 uA, 2.1 nA
     -
     -
     - pga_power
   * - Macro power with the PGA on at 12 dB
     - 32.9 uW
     -
     -
     - pga_power

The slow corner's -20 C and 85 C start-up runs fall in the ranges given. The noise budget of
0.4 mV rms at 12 dB is missed at fast (0.41 mV rms), the corner with the widest band and the
highest temperature. The loop-gain plot shows each loop at typical with the
track load.

.. figure:: datasheet_pga_loop.png
   :alt: Loop gain and phase of the PGA's loops at typical

   Loop gain by double injection of the differential loop at 0, 6 and 12 dB and of the
   common-mode loop, typical, track load, with each loop's phase margin.

Results
-------

The figures come from CI's sign-off runs that the README's Results section names: the PGA's and
those that moved with it from the run of revision 35baad1, and the rest from the run of revision
bc157ea, with the bench and corner in each row. Rows without a sample count have no mismatch. In every transistor bench the
core, the arrays, the sampler and the drivers are simulated from their extracted layouts, and the
wiring between blocks is an estimated load in the top netlist. The PGA is extracted too. The
converter's rows are measured with PGA_EN low and the PGA's rows with it on. Such a figure is
marked "transistors, extracted blocks". The error model (``model`` and
``agreement`` benches) takes its parameters from block simulations of the same netlists at the
corner and sample.

LSB is one code of the converter, except in the agreement rows, which use the specification's
LSB of 2 V / 1024 so that C_p shows. Offset is the fitted line's code at 0 V less 511.5, the
value of an ideal truncating converter. Limits marked "project" are rows of the project's own
configuration, not the specification's.

.. list-table::
   :header-rows: 1
   :widths: 27 13 13 13 14 20

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Run
   * - Gain, untrimmed
     - 537.4 codes/V
     - 534.7 codes/V
     - 540.8 codes/V
     -
     - linearity, transistors, extracted blocks
   * - Gain error against 512 codes/V
     - +5.0%
     - +4.4%
     - +5.6%
     -
     - linearity, transistors, extracted blocks
   * - Full scale (512 codes over the gain)
     - ±0.953 V
     - ±0.958 V
     - ±0.947 V
     - ±1.0 V, not met (see below)
     - linearity, transistors, extracted blocks
   * - Full scale from C_p alone, 256/(262 + C_p) V
     - ±0.960 V
     - ±0.962 V
     - ±0.957 V
     -
     - model, 10 mismatch samples
   * - Top-plate parasitic C_p
     - 4.71 units
     - 4.06 units
     - 5.51 units
     -
     - agreement, arrays block run
   * - Sampler injection, gain part
     - +0.64%
     - +0.42%
     - +0.85%
     -
     - sampler_hold, transistors, extracted sampler and lumped arrays
   * - Offset at 0 V
     - +0.18 LSB
     - +0.05 LSB
     - +0.18 LSB
     -
     - linearity, transistors, extracted blocks
   * - Offset at 0 V, 5 mismatch samples, range
     - -1.95 to +1.80 LSB
     - -1.95 to +1.68 LSB
     - -1.95 to +1.80 LSB
     -
     - linearity, transistors, extracted blocks
   * - Largest distance of the eight DC codes from the ideal code, untrimmed
     - 22.3 LSB
     - 20.3 LSB
     - 25.3 LSB
     - 64 LSB
     - linearity, transistors, extracted blocks
   * - Largest distance of the eight DC codes from their fitted line
     - 0.46 LSB
     - 0.39 LSB
     - 0.40 LSB
     - 1.5 LSB (typical)
     - linearity, transistors, extracted blocks
   * - The same, 5 mismatch samples, largest
     - 0.46 LSB
     - 0.43 LSB
     - 0.75 LSB
     - 2.5 LSB
     - linearity, transistors, extracted blocks
   * - Codes of eight inputs one LSB apart
     - 508 to 515
     - 508 to 515
     - 508 to 515
     - consecutive (project)
     - lsb_steps, transistors, extracted blocks
   * - Top-plate difference after bit 0, one frame near 0 V
     - 0.90 mV
     - 0.92 mV
     - 0.88 mV
     - 1.83 mV, one LSB (project)
     - final_residue, transistors, extracted blocks
   * - DNL, largest magnitude, 10 mismatch samples
     - 0.183 LSB
     - 0.177 LSB
     - 0.190 LSB
     - 0.6 LSB
     - model
   * - INL, largest magnitude, 10 mismatch samples
     - 0.113 LSB
     - 0.107 LSB
     - 0.118 LSB
     -
     - model
   * - SNDR at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples
     - 60.29 dB
     - 60.29 dB
     - 60.08 dB
     - 55 dB (58 dB stretch)
     - model
   * - SFDR at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples
     - 82.9 dB
     - 75.1 dB
     - 81.6 dB
     - 72 dB (stretch)
     - model, whose sampler injection has no third-order term, so not the converter's SFDR, which
       misses the 72 dB stretch row at fast
   * - ENOB at -1 dBFS, 99.93 kHz, lowest of 10 mismatch samples
     - 9.72
     - 9.72
     - 9.69
     -
     - model
   * - Test step, code B - code C
     - 24
     - 24
     - 24
     - 22.5 to 25.5
     - test_step, transistors, extracted blocks
   * - B - A and A - C
     - 12 and 12
     - 12 and 12
     - 12 and 12
     -
     - test_step, transistors, extracted blocks
   * - Codes A, B and C near 0 V
     - 514, 526, 502
     - 514, 526, 502
     - 514, 526, 502
     -
     - test_step, transistors, extracted blocks
   * - Top-plate step of the test bank, model and transistors
     - 11.536 and 11.539 LSB
     - 11.561 and 11.563 LSB
     - 11.505 and 11.507 LSB
     -
     - agreement, model against transistors, extracted blocks
   * - Difference of the two steps (agreement)
     - 0.0025 LSB
     - 0.0016 LSB
     - 0.0017 LSB
     - 0.25 LSB
     - agreement, model against transistors, extracted blocks
   * - Extension unit against its tap's quiet level at the strobe of bits 1 and 0
     -
     - 0.80 mV (-20 C), 0.44 mV (85 C)
     -
     - 12 mV
     - extension_settling, transistors, extracted blocks
   * - Droop of a held full-scale sample over 42 cycles, unselected pair at the far end of the range
     - 0.0113 mV
     - 0.0094 mV
     - 0.0094 mV
     - 0.49 mV (project)
     - sampler_hold, transistors, extracted sampler and lumped arrays
   * - Comparator offset over 10 mismatch samples, sigma and largest
     - 2.57 mV, 5.50 mV
     - 2.58 mV, 5.51 mV
     - 2.58 mV, 5.58 mV
     -
     - model, comparator block run on the extracted core
   * - Comparator noise, input-referred, estimate from .noise
     - 0.20 mV rms
     - 0.17 mV rms
     - 0.24 mV rms
     -
     - model, 10 mismatch samples
   * - Sampler R_on from 0.35 to 1.35 V, 10 mismatch samples
     - 358 to 431 Ohm
     - 377 to 591 Ohm
     - 336 to 398 Ohm
     -
     - model, sampler block run, extracted sampler
   * - Side capacitance times R_on spread, largest
     - 0.40 ns
     - 1.38 ns
     - 0.29 ns
     -
     - model, sampler block run, extracted sampler
   * - Sampler R_on from 0.35 to 1.35 V, both inputs at the level, largest
     - 425 Ohm
     - 577 Ohm
     - 395 Ohm
     - 1 kOhm (project)
     - sampler_ron, extracted sampler and array
   * - VDDA, VREFP and VREFN power at 200 kS/s, PGA off
     - 5.18 uW
     -
     -
     - 60 uW
     - power, transistors, extracted blocks
   * - of which VREFP and VREFN
     - 3.02 uW
     -
     -
     -
     - power, transistors, extracted blocks
   * - String current in track
     - 1.80 uA
     -
     -
     - 2 uA (project)
     - power, transistors, extracted blocks
   * - VDDD power of the kit buffers
     - 0.125 uW
     -
     -
     -
     - power, transistors, extracted blocks
   * - Routed logic power at 4 MHz (tt, 1.8 V, 25 C library)
     - 15.5 uW
     -
     -
     -
     - flow, routed netlist
   * - Routed logic, worst setup and hold slack with 5% derate
     -
     - 21.28 ns, 0.346 ns
     - 23.17 ns, 0.192 ns
     - 0 ns
     - flow, slow and fast libraries
   * - Routed logic, routing and antenna violations
     - 0
     -
     -
     - 0
     - flow, routed layout
   * - Logic bench failed checks, and outputs unknown after reset
     - 0 and 0
     -
     -
     - 0 and 0
     - logic, RTL in Icarus
   * - Power-up and a reset in a conversion, frames 1 and 2 against frame 4, four cases
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB (project)
     - power_up, transistors, extracted blocks
   * - The same, direct near -0.7 V, 5 mismatch samples
     -
     - 0 LSB
     -
     - 1 LSB (project)
     - power_up, transistors, extracted blocks
   * - Frame 4 from the ideal code, largest of the four cases
     - 17.9 LSB
     - 15.9 LSB
     - 20.9 LSB
     - 64 LSB (project)
     - power_up, transistors, extracted blocks
   * - Frames whose DOUT differs from the DAC and EXT code that ended their conversion
     - 0
     - 0
     - 0
     - 0 (project)
     - power_up, transistors, extracted blocks
   * - Core area
     - 3370 um² (81.2 x 41.5 um)
     -
     -
     -
     - core (signoff/core.toml), drawn layout
   * - Core alone, wrong decisions on half an LSB of either sign
     - 0
     - 0
     - 0
     - 0 (project)
     - core (signoff/core.toml), extracted layout
   * - Core alone, falling clock to CMP
     - 4.4 ns
     - 5.7 ns
     - 3.6 ns
     -
     - core (signoff/core.toml), extracted layout
   * - PGA phase margin, smallest of the differential loop at 0, 6 and 12 dB and the common-mode loop, track and hold loads
     - 71.1 deg
     - 75.2 deg
     - 67.4 deg
     - 60 deg
     - pga_loop, extracted PGA, sampler and arrays
   * - PGA closed-loop bandwidth at 0, 6 and 12 dB, track load
     - 1.57, 0.85, 0.45 MHz
     - 1.13, 0.63, 0.35 MHz
     - 2.17, 1.16, 0.60 MHz
     -
     - pga_loop, extracted PGA
   * - PGA step overshoot at 0 dB, track load
     - 0.13%
     - 0.03%
     - 1.18%
     -
     - pga_loop, extracted PGA
   * - PGA start-up to within 10% of the running level, after a VDDA ramp or PGA_EN, 0 and 12 dB, latest
     - 1.76 us
     - 1.48 us (1.30 to 1.48 us at -20 and 85 C)
     - 1.84 us (1.60 to 1.84 us at -20 and 85 C)
     - 10 us
     - pga_startup, extracted PGA
   * - PGA gain error at its pins, largest of 0, 6 and 12 dB, 5 mismatch samples
     - 0.67%
     - 0.69%
     - 0.68%
     - ±2% (project)
     - pga_gain, extracted PGA
   * - PGA output common mode from 0.85 V, largest, 5 mismatch samples
     - 13.6 mV
     - 16.1 mV
     - 11.3 mV
     - 20 mV (project)
     - pga_gain, extracted PGA
   * - PGA open-loop gain over the output swing, smallest, 5 mismatch samples
     - 86.6 dB
     - 87.2 dB
     - 82.6 dB
     -
     - pga_gain, extracted PGA
   * - Eight DC codes through the PGA at 12 dB from their fitted line
     - 0.68 LSB
     - 0.46 LSB
     - 1.00 LSB
     - 1.5 LSB (project)
     - pga_linearity, transistors, extracted blocks and PGA
   * - The same at 0 and 6 dB
     - 59.26 and 59.21 dB
     - 59.68 and 59.65 dB
     - 58.74 and 58.67 dB
     -
     - pga_model, extracted PGA
   * - Gain through the PGA at 12 dB
     - 2138 codes/V
     - 2125 codes/V
     - 2158 codes/V
     -
     - pga_linearity, transistors, extracted blocks and PGA
   * - PGA_EN and then GAIN raised 190 ns before a sample is taken, 50 mV input, next whole frame against the one after
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB (project)
     - pga_mode_change, transistors, extracted blocks
   * - VDDA, VREFP and VREFN power at 200 kS/s, PGA on at 12 dB
     - 32.9 uW
     -
     -
     - 60 uW (project)
     - pga_power, transistors, extracted blocks
   * - PGA current on, and off
     - 15.4 uA, 2.1 nA
     -
     -
     -
     - pga_power, extracted PGA
   * - SNDR through the PGA, -1 dBFS at 1.0 kHz at 12 dB, lowest of 10 mismatch samples
     - 58.96 dB
     - 59.43 dB
     - 58.47 dB
     - 55 dB (project)
     - pga_model, extracted PGA
   * - The same at 0 and 6 dB
     - 59.28 and 59.17 dB
     - 59.64 and 59.57 dB
     - 58.71 and 58.60 dB
     -
     - model with the PGA's block runs
   * - PGA output noise at 12 dB over its closed-loop band, estimate from .noise, largest
     - 0.35 mV rms
     - 0.29 mV rms
     - 0.41 mV rms
     - 0.4 mV (budget, missed at fast)
     - pga_model, PGA block run, extracted PGA
   * - PGA closed-loop time constant at 12 dB on its load, largest
     - 358 ns
     - 480 ns
     - 265 ns
     -
     - pga_model, PGA block run, extracted PGA

The gain seen by the linearity bench contains the sampler's injection gain as well as C_p. At
typical, C_p alone gives 512/0.960 = 533.3 codes/V, and the injection gain of about +0.6%
brings it to the 537.4 codes/V measured. The model's -1 dBFS is 0.891 of the converter's own
full scale, 256/(262 + C_p) x 1.0 V, not of the specification's ±1.0 V.

The flow's libraries lie beyond the sign-off corners: ss at 1.6 V and -40 C for slow, ff at
1.95 V and -40 C for fast. The logic power assumes a decision that changes on half the cycles and
RST_N, EN and TEST held still. The routed logic, with the reset release synchronizer, takes 2870 um² of standard cells at 48%
utilization.

ngspice devices are silent in transient, so no transistor figure above contains noise. The
comparator's noise is an estimate: the input pair's input-referred density at its integration
operating point is integrated up to 1/(2 t_int), with t_int of 3.3 ns at typical, 4.4 ns at slow
and 2.7 ns at fast. The latch's noise is not included. The method is given in
*revtap error model*, section Block runs. The model's sine test includes this noise, kT/C of both arrays, the
sampler's R_on(V) and the sampler's injection to second order only.

Plots
-----

.. figure:: datasheet_dc_codes.png
   :alt: DC codes of the linearity bench against their fitted line

   Codes of the eight DC inputs, (2k - 7)/8 V + 0.6 mV for k = 0 to 7, and their distance from
   the fitted line. Linearity bench, typical, no mismatch, transistors with the extracted blocks.

.. figure:: datasheet_dnl_inl.png
   :alt: DNL and INL against code from the error model

   DNL and end-point INL from the error model's static transfer, in average code widths, for the
   corner and mismatch sample with the largest DNL of the 30 model runs.

.. figure:: datasheet_spectrum.png
   :alt: Output spectrum of a -1 dBFS sine near Nyquist from the error model

   Spectrum of 8192 codes of a coherent sine of 4093 cycles (99.93 kHz) at -1 dBFS of the
   converter's own full scale, from the error model, for the mismatch sample with the lowest
   SNDR of the 30 model runs. 0 dBFS is a sine of 512 codes amplitude. No window is applied.

.. figure:: revtap_core_layout.png
   :alt: revtap_core layout

   The drawn core, ``revtap_core``: the comparator with its common-centroid input pair, and the
   string of 16 units with a dummy at each end and its tap switches.

.. figure:: revtap_cdac_layout.png
   :alt: revtap_cdac layout

   One side's array, ``revtap_cdac``: 262 units in a common-centroid grid inside a ring of dummy
   units, the top-plate spine above and the bottom-plate buses below.

.. figure:: revtap_sampler_layout.png
   :alt: revtap_sampler layout

   The sampler, ``revtap_sampler``: the direct pair below and the PGA pair above, each mirrored
   about the axis between its P and N sides.

.. figure:: revtap_drivers_layout.png
   :alt: revtap_drivers layout

   The drivers, ``revtap_drivers``: one slice a bit from bit 7 at the left, and the bank's slice
   at the right end.

.. figure:: revtap_pga_amplifier_layout.png
   :alt: revtap_pga_amplifier layout

   The PGA's amplifier, ``revtap_pga_amplifier`` (133.0 x 82.0 um): its halves mirrored about the
   horizontal axis that holds the input pair, the Miller and sense capacitors over their
   resistors at the left, and the bias at the right.

.. figure:: revtap_pga_network_layout.png
   :alt: revtap_pga_network layout

   The PGA's feedback network, ``revtap_pga_network`` (79.3 x 59.4 um): one row of 88 resistor
   units and four dummies, and below it the select logic and the switches, which sit at the right
   edge beside the summing nodes.

The first three plots are made by ``doc/plot_datasheet.py`` from the spec folder of a sign-off
run (``build/signoff/revtap/spec`` by default), and the layout plots by ``make layout_png``.
