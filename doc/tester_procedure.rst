Tester procedure for the TEST pin
=================================

The test mode lets a production tester check the capacitor DAC without a precision source. With
TEST high at the start of a frame, revtap samples its input once and converts the held sample
three times. Code A is taken with the test bank at MID, code B with the bank moved up (P side to
VREFP, N side to VREFN) and code C with the bank moved down. Each move shifts the held input by
12 codes whatever the top-plate parasitic is, so a good DAC gives B - A = A - C = 12 and
B - C = 24. An error in these steps measures the DAC's local nonlinearity and the match of the
bank's 2 + 4 units against the binary array.

Set-up
------

The supplies, references and clock are those of normal operation (1.7 to 1.9 V, VREFP = 1.35 V,
VREFN = 0.35 V, CLK at 4 MHz). The input needs no precision. Either VINP and VINN are held
together near 0.85 V, or a coarse source is stepped between -0.85 V and +0.85 V differential
around a common mode of 0.85 V. The source must be quiet over one frame (10.5 us), because the
three codes are taken from one held sample.

Reading a test frame
--------------------

TEST is sampled at the start of each frame, and a test frame takes 42 cycles (10.5 us). It
returns three codes on DOUT[9:0], each marked by a one-cycle DVALID pulse.

.. list-table::
   :header-rows: 1

   * - Frame cycle
     - DTAG[1:0]
     - Code
     - Bank during the conversion
   * - 18
     - 1
     - A
     - MID
   * - 29
     - 2
     - B
     - up
   * - 40
     - 3
     - C
     - down

A frame is complete only when the tags 1, 2 and 3 arrive in that order, 11 cycles apart. A frame
with a missing or repeated tag is counted as a failure, not rejected.

Judging a frame
---------------

Steps are only valid while all three codes stay inside 0 to 1023. A frame is therefore accepted
for judging only when code A lies in 12 to 1011, and any other frame is discarded and the input
moved towards the middle of the range. At the gain found in simulation this window holds for
inputs within about ±0.9 V (545 codes a volt at typical, from the linearity bench).

An accepted frame passes when all of the following hold:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Nominal
     - Pass band (codes)
   * - B - C
     - 24
     - 23 to 25 (24 ± 1.5)
   * - B - A
     - 12
     - 11 to 13 (12 ± 1.5)
   * - A - C
     - 12
     - 11 to 13 (12 ± 1.5)

B - A and A - C are both required. The 24-code step alone is blind to a DAC whose three lowest
bits are dead, because such a converter still moves by exactly 24 codes (a multiple of 8)
between B and C. It also hides two opposite half-step errors.

Sweep of the low bits
---------------------

Because 24 is a multiple of 8, the test frames cannot show bits 2 to 0. They are checked in
normal frames (TEST low) over a slow, coarse input sweep.

1. Sweep the differential input as a slow ramp or in fine steps from -0.80 V to +0.80 V, which
   covers about 870 codes, taking at least 1024 frames spread evenly over the sweep.
2. Count each of the eight patterns of DOUT[2:0] over all frames.
3. Every pattern must take between 9.5% and 15.5% of the frames (12.5% each for a working
   converter).

A dead or stuck bit among bits 2 to 0 leaves at least four patterns empty, and crossed extension
drives (every code ending in binary 11) leave seven. The sweep must not step by a multiple of 8
codes (about 15 mV), since that would repeat one pattern. A ramp or steps of less than one code
avoid it.

The device passes when every accepted test frame passes and the sweep shows all eight patterns in
the band above.
