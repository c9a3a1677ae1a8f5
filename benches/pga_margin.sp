revtap PGA alone: loop gain by double injection of the differential loop at 0 dB and the common-mode loop, arrays lumped as track load

.include ../cells/revtap_pga.spice

.param vcm=0.85 gain_code=0

* supplies, common-mode reference and static controls
vvdda vdda 0 {vdd}
vmid mid 0 {vcm}
vpga_en pga_en 0 {vdd}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code - 2*floor(gain_code/2))}

* inputs at the common mode through 1 kohm
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

* the PGA with its loop broken between the amplifier's outputs and everything they drive
xnetwork vinp vinn sump sumn outp outn pga_en gain1 gain0 mid vdda 0 revtap_pga_network
xamplifier sump sumn drivep driven outp outn mid pga_en vdda 0 revtap_pga_amplifier
xwiring sump sumn outp outn 0 revtap_pga_wiring
vprobep outp drivep dc 0 ac 0
vproben outn driven dc 0 ac 0 180
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0 180

* track load lumped a side: one array as four of the kit's MIM capacitors of its area, so that it
* follows the corner, and the sampler's pair with its junctions and line
* The sampler's R_on is left out, because the zero that it adds would only help the margin.
xarrayp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ about 1.33 pf, a quarter of 262 units
xarrayp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
xarrayp3 outp 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
xarrayp4 outp 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
xarrayn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
xarrayn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
xarrayn3 outn 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
xarrayn4 outn 0 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6 $ as xarrayp1
csamplerp outp 0 40f $ the drawn sampler's pair on, about 35 fF, and its line
csamplern outn 0 40f $ as csamplerp

.control
save outp outn drivep driven vprobep#branch vproben#branch
let phase_margin = 360

* Every operating point comes from 10 us of transient from rest, as in pga_loop, then a voltage
* and a current injection combine into T = (Tv Ti - 1)/(Tv + Ti + 2).
foreach index 0 1 2
  set case = differential
  set common = 0
  set code = 0
  if $index eq 1
    set case = common_0db
    set common = 1
  end
  if $index eq 2
    set case = common_12db
    set common = 1
    set code = 2
  end

  alterparam gain_code = $code
  reset
  optran 0 0 0 50n 10u 0
  if $common eq 1
    alter @vproben[acphase] = 0
    alter @iproben[acphase] = 0
  end

  * voltage injection
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  ac dec 20 10 1g
  set voltage_run = $curplot
  if $common eq 1
    let tv = -(v(drivep) + v(driven))/(v(outp) + v(outn))
  else
    let tv = -(v(drivep) - v(driven))/(v(outp) - v(outn))
  end

  * current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac dec 20 10 1g
  if $common eq 1
    let returned = i(vprobep) + i(vproben)
  else
    let returned = i(vprobep) - i(vproben)
  end
  let ti = returned/(2 - returned)
  let loop_gain = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)

  * a loop that never reaches 0 dB, or is not in phase with its drive at 10 Hz, has no margin
  if vecmax(loop_db) > 0
    meas ac crossover when loop_db=0 fall=last
    meas ac crossing_phase find loop_phase when loop_db=0 fall=last
    let margin = 180 + crossing_phase
    let crossover_mhz = crossover/1e6
  else
    echo "loop $case never reaches 0 dB"
    let margin = 0
    let crossover_mhz = 0
  end
  let low_phase = loop_phase[0]
  let low_gain_db = loop_db[0]
  if abs(low_phase) > 45
    echo "loop $case has a phase of $&low_phase degrees at 10 Hz"
    let margin = 0
  end
  echo "margin_{$case}_deg = $&margin"
  echo "crossover_{$case}_mhz = $&crossover_mhz"
  echo "loop_gain_{$case}_db = $&low_gain_db"
  if margin < const.phase_margin
    let const.phase_margin = margin
  end

  alter @vproben[acphase] = 180
  alter @iproben[acphase] = 180
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
end

let worst_margin = const.phase_margin
echo "phase_margin_deg = $&worst_margin"
rusage time
.endc

.end
