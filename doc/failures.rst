Design failures
===============

Each failure met while designing revtap is kept here with its cause and its fix.

Timestep too small at the end of the first track phase
------------------------------------------------------

The first whole-converter linearity run at typical stopped with "timestep too small" at
2.2525 us, where SAMPLE falls, on the output bridge of the logic. The first-cut drivers then
carried the kit's explicit well diodes on the switched wells of the bank's MID switch, which
also stopped the drivers' own bench (see below). The explicit diodes were removed, since the
MOS models already carry their source and drain junctions.

A maximum step of 1 ns made the linearity run too slow
------------------------------------------------------

With ``tran 1n`` ngspice kept its step at 1 ns through the quiet parts of each frame, and
2.25 us took 31 s, so a 40 us run would have taken about 9 minutes of one core. Every deck now
uses ``tran 5n``, and the logic's bridges have their own 200 ps edges, so the edges are still
resolved.

Well-to-rail switches leaked into the driven side at the fast corner
--------------------------------------------------------------------

The first switched-well sampler parked its wells through 0.15 um devices. At ff and 85 C their
off current flowed from the rail into the input through the well switch that was on, and a
standard-threshold PMOS pull-up on the bank's n-well leaked into MID in the same way. The
sampler's well-to-rail devices were lengthened to 0.5 um, the bank's n-well pull-up became a
high-threshold device, and the tap switches park their wells through standard-threshold
devices.

Explicit well diodes stopped the drivers bench
----------------------------------------------

The drivers' first cut modelled each isolated p-well with the kit's ``pw2dn`` diode. Its reverse
current with the well switched near a rail made the drivers bench fail with "timestep too
small". The diodes were removed. The isolation junctions are left to the extracted layout.

Comparator decisions changed with the solver tolerance
------------------------------------------------------

At ngspice's default reltol of 1e-3 the first linearity run at typical gave a fit error of
2.5 LSB, and the residues after the last bit spread over 6.8 mV where one LSB (1.84 mV) was
expected. A single frame at V_in = -0.124 V showed a correct binary search up to bit 1, then a
high decision at -1.59 mV (a one-frame copy of the typical linearity deck): the latch regenerated inside one 0.63 ns time step and took the
wrong side. The same frame decided correctly with reltol at 1e-4, and also with chgtol at
1e-16, while a 0.5 ns maximum step, trtol at 1 or Gear integration did not help. Over the eight
inputs, reltol at 3e-4 still left residues from -0.74 to 2.76 mV and chgtol at 1e-15 left two
above one LSB, whereas reltol at 1e-4 put every residue between 0.09 and 1.56 mV. The configuration
sets reltol to 1e-4 for every bench, which costs about 1.7 times the run time. To win it
back the maximum step was raised from 5 ns to 25 ns, which took a sixth of the time points,
and device bypass was turned on, which took a fifth of the run time of one frame run side by
side and moved no residue by more than 5 uV.

The first clean-clone CI run stopped after the sign-off
--------------------------------------------------------

``.ci/run`` exited with status 1 while listing the ngspice time of each run, because the
sampler's hold deck printed no time, and ``grep`` finding nothing ended the script under
``set -o pipefail``. The hold deck now prints the time after each of its three analyses, and
``.ci/run`` sums the times of a log and prints ``none`` for a log without any.

The assembled core shorted VDDA to VSSA
---------------------------------------

The first assembly of the core joined the two cells' supplies with met2 stubs that ran 2 um
into both cells at each rail's height. At the comparator's VDDA height the stub crossed a VSSA
riser of the string's dummies in the taps cell, and LVS found VSSA carrying every PMOS body of
the taps. Each stub now reaches 1 um into its own cell's rail only, and the met3 bar between the
cells carries the join.

The comparator's rails were met2 over met1 without vias
-------------------------------------------------------

After that fix LVS still found the taps' PMOS bodies on a net of their own. Each comparator rail
was painted in met1 and met2 with no via1 between them, so the assembly's met2 stub reached only
an isolated met2 strip. The comparator cell passed LVS alone because nothing used the strip. The
rails are now stitched with a via1 every 2 um.

Clock coupling onto a comparator input did not move a decision
--------------------------------------------------------------

The first planted layout fault ran CLK on met3 along the whole TOPP track (1.1 fF), and a
second one on met5 across the positive integration capacitor (0.7 fF onto di_p), each figure
read from the extracted netlist of ``signoff run signoff/core.toml`` on a patched copy. Neither moved a
decision at half an LSB. CLK is low at every strobe, as it was when the bench set the top-plate
charge, so its coupling onto a 5.9 pF top plate cancels, and its 2 ns edge is mostly over while
the precharge still holds di_p. Extra capacitors added to the extracted netlist showed that
about 0.5 fF from the internal strobe onto di_p alone flips the decisions. The planted fault is
therefore a strobe strap on met5 across the positive integration capacitor (1.06 fF onto di_p
against 0.23 fF onto di_n in the same kind of run), which fails ``core_decision`` at every
corner.

A wrong decision voided the core bench instead of failing its row
------------------------------------------------------------------

With 0.5 fF from the strobe onto di_p, added to a copy of the extracted netlist and run in
ngspice, the comparator decided low every time, CMP never moved, and the four measures of the
decision time failed. signoff voids a run in which a failed measure feeds other lines, and a
void run is not a catch. Each time now starts at the whole strobe half period, which a failed measure keeps, and
the configuration lists the four measures as allowed to fail.

The PGA stayed off after PGA_EN rose at 0 dB
--------------------------------------------

In the first cut of ``revtap_pga_amplifier`` the bias of the output sinks came up before the
second stage, both outputs fell, and at 0 dB the summing nodes then sat halfway between the
0.85 V input and the low outputs (0.43 V). The input pair's tail had no headroom left, the
first-stage loads held the second stage off, and the PGA rested there with its outputs at 10 mV
and 2.4 uA drawn at slow (7.1 uA at typical), against 12.4 uA in normal operation. The start-up
bench then ran at 12 dB only, where the summing nodes stay near 0.68 V and the state does not
hold, so it was found in a copy of that bench at 0 dB. The operating point of the loop-gain
bench at slow, 0 dB and hold load landed in the same state (loop gain -78 dB). A first release,
a PMOS from each first-stage output into the tail with its gate on the sensed common mode, could
not sink the loads' 0.75 uA into a tail with no headroom. The release now returns to VSSA
through an NMOS driven by a detector that turns on while the sensed common mode is below about
0.45 V and is held off while PGA_EN is low. The start-up bench covers 0 and 12 dB.

A disabled PGA drained a held top plate
---------------------------------------

With PGA_EN low the amplifier's outputs drifted to within a few tens of mV of VDDA, where the
unselected sampler pair's low-threshold PMOS has no gate drive left. A held top plate then
drooped by 1.08 mV at typical and 127 mV at fast over a test frame (limit 0.49 mV), and
``test_step`` at fast gave a step of 25. The network now parks both outputs on MID while the
PGA is off, and the sampler's hold deck drives the unselected pair from the far end of the
range.

One sign-off run read wrong codes from the first frames at slow
---------------------------------------------------------------

In the second and third clean-clone runs of ``.ci/run`` on revision 8429fa1 all five mismatch samples of
``linearity`` at slow read codes 301 and 44 or 45 from the first two frames, where the first run
of ``.ci/run`` on revision 9845730, with the same netlists and seeds, read 36 to 40 and 172 to
175, so ``linearity_mismatch`` failed at 197 LSB. Every later frame agreed, and the top-plate
residue of the second frame agreed to 0.2 uV while its code lacked bit 7, so the analog
conversion was the same and DOUT was not. The same deck rerun by hand from that run's folder,
twice, gave 36 and 172 again. The number of time points differed between the failing run and
the reruns (28440 against 28534), so the runs did not follow the same path from the start. The
cause is not found. The logic reaches ngspice through d_cosim and Icarus, whose outputs DOUT are,
and the first frames follow reset. A third run of ``.ci/run`` on the same revision failed the same way, with the same
codes, so the failure follows the revision. That revision differs from 9845730, which passed,
only in the PGA benches and in running ``pga_gain``, ``pga_common_mode`` and ``pga_sndr`` at
slow and fast and ``pga_mode_change`` at typical, which changes what shares the machine with the
slow samples. Those rows were taken back to typical and the mode bench out of CI, and stand in
signoff/pending.

The review of the PGA found that the reruns quoted above were not the same simulation. They ran
without signoff's start-up file (one thread, ``ng_nomodcheck``, ``ngbehavior=hsa``), and without
it the deck of slow sample 1 stops on the kit's model check in the PGA bias. The failing
configuration (revision 8429fa1) was signed off once more on a clean clone on this project's
machine (AMD EPYC, 8 cores, ngspice-45, Icarus Verilog 13.0, signoff 1.6c, sky130A from
open_pdks 1.0.493). Its five slow samples of ``linearity`` read 36 to 40 and 172 to 175 in their
first two frames, the right codes, and every PGA row held at slow and fast. That run failed one
row only, by a time-out: fast sample 5 of ``linearity`` had not finished after the bench's 10
minutes while up to 15 other simulations shared the eight cores.

The cause showed in ``pga_mode_change`` at slow on the next revision. One ``signoff sim`` read
292 from its first frame and 521 from the frames through the PGA at 0 dB, where a second run of
the same deck read 539 and 539. The failing deck gave the same wrong codes every time it was run
from its own folder, or from any folder whose path had the same length, and the right codes
from a folder of another length or with one line of the deck changed. The top plates of the
failing run never tracked the input in the first frame (the sampler stayed open), and the DOUT
nodes showed DOUT4 and DOUT1 low through frames where the logic held them high. A memcheck run
of the deck under valgrind reported comparisons in the d_cosim code model on values created by
a ``realloc`` in its initialisation.

d_cosim keeps a record of the outputs it has sent and sends a new value only where it differs
from that record. The record is the second block of the instance's event state, which
``cm_event_alloc`` grows with ``realloc`` and never clears, so it starts as whatever the heap held
there. An output whose first rise matches a stale 1 in the record is never sent, and its node
stays low until the logic next changes that bit. What the heap holds follows the path of the run
folder, the deck text and the machine, which is why the codes followed the machine and not the
load. The failure of revision 8429fa1 fits the same cause, though it was not rerun on that
machine: a first-frame code of 301 for every sample is a sample taken with the sampler open, and
the second frame's code lacked only bit 7 while its residue was right.

The cosim wrapper (``rtl/revtap_sar_cosim.sv``) now drives every logic output high for the first
low phase of CLK and low for the high phase after it, inside the reset that every bench holds at
the start, and hands the outputs to the logic on the next falling edge. Two earlier versions
failed. Pulses in the first 2 ns never reached the nodes, and pulses timed by delays inside the
logic, from 20 to 60 ns, put outputs behind ngspice's time ("time reversal ... in Icarus Shim
VPI"), which voids a run. The deck that failed, run again from its own folder with the final
wrapper, showed DOUT7, DOUT4 and DOUT1 staying low through the high pulse while every other bit
rose, and then read 539, 535, 539, 539, 563, 619 and 619, the codes of the run that had passed.
The wrapper is used only by the ngspice benches. The logic that the flow builds is
``revtap_sar`` alone.

Three further changes guard the first frames. RST_N is released to the logic through two
flip-flops on CLK, so the frame's phase no longer rests on the order of events at a clock edge.
The ``power_up`` bench ramps the supplies, references and input from zero with RST_N low, as a
chip powers up, reads four frames on DVALID, and pulses RST_N for 1 us in the middle of a
conversion. Beside each DOUT it reads the code that the DAC and EXT hold at the end of that
frame's conversion, and ``first_frames_logic`` fails on any frame where the two differ, so a
code lost between the logic and its outputs shows apart from a wrong decision.

The PGA's start-up pull-up lay outside the kit's model range
------------------------------------------------------------

With the kit's model checks on, which signoff's start-up file turns off, the operating point of
the macro at slow stopped in every mismatch sample with "Pclm = -0.00102272 is not positive" for
the bias's start-up pull-up (pfet_01v8, w=0.42, l=20). The kit's bin for that width and length
puts Pclm near zero at l=20, and the ss width shift takes it below zero. Each of the two
pull-up devices is now two devices of l=10 in series, the same length in all, and ``make
model_check`` finds no model-check error at any corner or sample.

The flow stopped on the synchronizer's tie cell
-----------------------------------------------

The first flow run with the release synchronizer stopped in ``flow/report.tcl`` with "no
parasitics on" the unused output of the tie cell that feeds the first flip-flop's D. That pin has
no net, like the clock tree's dummy loads, so the script now passes over any driver whose pin has
no net and still fails on every other driver without parasitics.

The PGA's gain bench lost a crossing at the end of its sweep
------------------------------------------------------------

After the network's switches became fingered devices, ``pga_gain`` at typical gave no gain
figure for 2 of its 5 mismatch samples at 12 dB, although the transfer itself was right. ngspice's
``meas ... find ... when`` misses a crossing that lies between the first two points of a sweep,
which a small shift of the mismatch draws had moved the full-scale crossing into. The sweep now
starts one step beyond full scale.

The mode-change bench compared a frame that the gain change had reached
-----------------------------------------------------------------------

When the changes of PGA_EN and GAIN were moved into track phases, the change of GAIN fell into
the track phase of frame 3, the frame that the enable's first whole frame was compared with, and
``pga_mode_change`` at typical read 31 LSB. The gain now changes in frame 4 and is judged on
frames 5 and 6, so each change has a frame of its own before the one it is compared with.

The array's edge rows pulled the 511 to 512 carry
-------------------------------------------------

With the top and bottom rows of the drawn array given wholly to B7, ``cdac_carry`` read 0.25 LSB
at 511 to 512, over the 0.15 LSB row. Units in those rows extract about 0.1 fF more to TOP than
units inside the array, so B7 gained about 1.2 fF against the groups below it. A met3 shield row
and a spine moved further from the array did not remove the excess, and its cause in the
extraction was not found. The 12 units of each edge row are now shared among B7, B6, B5 and B4
(4, 5, 2 and 1), chosen from the extracted carries, and the worst carry is 0.046 LSB at typical.
A split of 6, 3, 2 and 1 gave 0.127 LSB.

Metal spacing in the first drawn array and sampler
--------------------------------------------------

The array's first layout failed the 0.4 um spacing that wide metal3 needs next to the bottom
plates, so the tracks moved to 0.6 um from the plates. The sampler's
first layout failed an n-well spacing between two wells on VDDA, which were merged into one.

A two-finger sampler fault was caught at one corner only
--------------------------------------------------------

The sampler's planted fault first drew the P side's PMOS switch with two of its four fingers,
and ``sampler_skew`` read 1.80, 2.74 and 1.30 ns at typical, slow and fast, against 2.5 ns. Half
the PMOS moves the side's R_on only where the PMOS carries most of the current, near 1.35 V,
and there the NMOS still conducts. The fault now draws one finger, which reads 4.0 to 7.5 ns.

A one-frame PGA linearity bench measured a step, not a level
------------------------------------------------------------

To shorten CI, ``pga_linearity`` was tried with each input applied in cycle 9 of the frame before
the one that converts it, so that the PGA had 4.7 us to settle and each input needed one frame
instead of two. At slow five of the eight codes came out one higher and the fit error rose from
0.46 to 0.73 LSB. The sampler then meets the PGA's output holding the previous input's sample,
a quarter of the range away, which the PGA must recover within the track phase, so the bench
judged the step response rather than the DC transfer. The bench keeps two frames an input.

CI ran 39 minutes with the drawn blocks
---------------------------------------

The first clean-clone CI run with the arrays, sampler and drivers extracted (revision 0e8a367)
passed but took 2341 s against the 30 minutes. The extracted blocks made every converter deck
about 15% slower (``linearity`` at typical 178 s against 153 s, and 12% of a run by hand went
away with the extracted wiring capacitors removed), and the rows took 1732 s. The planted faults took 579 s more, because signoff reruns
a fault's row one run after another, two faults at a time: three ``lsb_steps`` runs for
``crossed_extension`` and thirty model runs for ``standard_threshold_sampler``. The two faults
are now judged on rows of one short run each (``final_residue`` and ``sampler_on_resistance``),
the PGA's model rows reuse the model bench's block runs of the converter, and the block
configurations run while the faults leave cores idle. Revision bc157ea took 1659 s.

Two planted faults stopped failing their rows once the blocks were drawn
------------------------------------------------------------------------

The first whole sign-off with the arrays, sampler and drivers extracted failed its fault check
twice. ``crossed_extension`` no longer applied, because the arrays' instances in the top netlist
had gained the VSSA port that the patch's context did not have, and ``standard_threshold_sampler``
still changed the sampler's schematic, which no bench simulates once the sampler is drawn, so
``model_sndr`` held. The crossed-extension patch was made again against the new top netlist, and
the sampler fault became a patch to the sampler's layout script, rebuilt with ``make
layout_sampler`` in the fault's copy.

What the array's edge rows really extract
-----------------------------------------

The excess that the top and bottom rows seemed to carry to TOP is not an edge effect. The array
was extracted with B0's single unit moved, each time against one B7 unit, from the centre to
other places in copies of ``layout/revtap_cdac.tcl``, and B0's wiring capacitance to TOP read
from each extracted netlist (Magic's capacitance extraction through ``signoff extract``, by hand):

.. list-table::
   :header-rows: 1

   * - B0's place (column, row)
     - To TOP from wiring
   * - 6, 9 (as drawn, the centre)
     - 1.36 fF
   * - 5, 2 and 1, 1
     - 1.35 and 1.36 fF
   * - 5, 9 and 1, 9
     - 1.37 and 1.44 fF
   * - 5, 17 and 1, 17
     - 1.43 and 1.53 fF
   * - 1, 18 (the top row)
     - 1.62 fF; 1.54 fF with the straps stopped at the row's edge

A unit's bottom plate reaches its bus through its group's met2 track in the channel beside its
column, and the track runs up to the group's highest unit in that channel. The coupling to TOP
grows with that track's length (about 0.01 fF a row in the middle channels, more in the leftmost
one), and a unit in the top row adds the straps' 1.25 um tail past the row (0.08 fF). Units in
the bottom row have short tracks and read like the centre. The group sums had pointed at both
edge rows only because both rows were given to the same groups. The coupling belongs to the
routing as drawn and is part of what ``cdac_carry`` measures (0.046 LSB at typical), so the
array is not changed.

The PGA's noise at fast stays above its budget
----------------------------------------------

The PGA's output noise at 12 dB, an estimate from .noise over 10 Hz to 100 MHz in the model's
PGA block run, is 0.411 mV rms at the fast corner against the 0.4 mV that the architecture
budgets (schematic PGA, nominal, by hand). At fast the input pair gives 0.18 mV from each device,
the four input units of each side 0.08 mV each, the first-stage loads 0.08 mV each and the
feedback units 0.02 mV each. Because the pair's noise is integrated over a closed-loop band set by
its transconductance over the Miller capacitor, it falls only as the Miller capacitor grows, and
the closed-loop time constant at slow grows with it. Three attempts on the schematic, each the
12 dB noise at fast and the 12 dB time constant at slow (budget 500 ns):

.. list-table::
   :header-rows: 1

   * - Change
     - Noise at fast
     - Time constant at slow
   * - Miller capacitors 26.5 x 26.5 um instead of 24.5 x 24.5 um
     - 0.389 mV
     - 553 ns
   * - Miller capacitors 30 x 30 um
     - 0.359 mV
     - 737 ns
   * - First stage at twice the current (seven tail units, loads twice as wide) and Miller
       capacitors 34.6 x 34.6 um
     - 0.402 mV
     - 386 ns at fast, not run at slow

The noise at fast and the settling at slow pull the Miller capacitor in opposite directions,
because the bias current is lowest at slow, so none of the three is taken. The budget stays
missed in signoff/pending with the drawn PGA's figure. ``pga_sndr``, which takes this noise
estimate, holds with its margin.

Two PGA faults stopped reaching the drawn PGA
---------------------------------------------

Once the PGA's leaves were drawn, every bench simulated their extracted netlists, so
``miller_capacitor_removed`` and ``startup_wrong_rail``, which patched the PGA's schematic, no longer
changed anything that a bench ran. Both were moved to the amplifier's layout script, rebuilt with
``make layout_pga_amplifier`` in the fault's copy: the Miller capacitors are drawn 5 x 5 um instead
of 24.5 x 24.5 um, and the start-up device's drain is routed to bias_n instead of bias_p. By hand
on copies, ``pga_loop`` read -7.7, -26.1 and -3.2 deg at typical, slow and fast under the first,
and ``pga_startup`` 0.0003 uA of start-up current at typical under the second. The PGA's own
configuration got a new layout fault, a jumper across each nulling resistor, which read 41.4,
45.3 and 38.4 deg.

No planted fault moved a figure of the model
--------------------------------------------

Since ``standard_threshold_sampler`` was moved to ``sampler_on_resistance`` to save CI time, no
fault in CI failed a row of the model, which the specification's check asks for. A fault reruns
every mismatch sample of its row (seen here on a configuration of three samples at three corners:
nine runs), so a fault on ``model_dnl`` costs thirty runs of the model bench, which took about 85 s
at fast when it also ran the PGA's block runs. The converter's model is now a bench of its own
(about 23 s a run, by hand), the PGA's model repeats the converter's block runs behind its own, and
the array's fault ``b7_bus_under_spine`` is judged a second time on ``model_dnl``, where it read
1.59, 1.35 and 1.87 LSB at typical, slow and fast on a patched copy.

CI's converter runs timed out on the sign-off machine
-----------------------------------------------------

The first clean-clone CI run with the drawn PGA (revision 51861fa) stopped every ``linearity`` run
at its 10-minute time-out, before any figure was printed. The same machine runs these decks far
more slowly than the one behind the earlier records: ``final_residue`` at typical on the unchanged
revision d82d1e5 took 51.3 s of ngspice time alone, against 25 to 27 s in CI's earlier record with
eight runs at once, and with eight runs at once a ``linearity`` run now takes 916 to 950 s against
174 to 220 s. The drawn PGA adds its own part. By hand at typical, ``linearity`` took 490 s with
both PGA leaves as schematics, 501 s with the amplifier extracted and 592 s with the network
extracted too, since Magic extracts each finger of the network's switches as a device of its own
and adds 662 wiring capacitors. The time-outs now allow about six times each bench's earlier run,
up to 45 minutes for ``pga_linearity``, and a run that reaches one still fails. CI's time stands
in signoff/pending.
