revtap PGA loop gain by double injection at every gain, differential and common-mode loops, track and hold loads

.include ../cells/revtap_pga.spice
.include ../cells/revtap_sampler.spice
.include ../cells/revtap_cdac.spice

.param vcm=0.85 gain_code=0 sample_level=1 step=20m

* supplies, common-mode reference and static controls
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 {vcm}
vpga_en pga_en 0 {vdd}
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code - 2*floor(gain_code/2))}

* inputs through 1 kohm, driven differentially in the bandwidth run and stepped in the transient
vinp vinp_src 0 dc {vcm} ac 0 pulse({vcm} {vcm + step/2} 1u 1n 1n 20u 40u)
vinn vinn_src 0 dc {vcm} ac 0 180 pulse({vcm} {vcm - step/2} 1u 1n 1n 20u 40u)
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

* the PGA with its loop broken between the amplifier's outputs and everything they drive
xnetwork vinp vinn sump sumn outp outn pga_en gain1 gain0 mid vdda 0 revtap_pga_network
xamplifier sump sumn drivep driven outp outn mid pga_en vdda 0 revtap_pga_amplifier
vprobep outp drivep dc 0 ac 0
vproben outn driven dc 0 ac 0 180
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0 180
xwiring sump sumn outp outn 0 revtap_pga_wiring

* load: the sampler's PGA pair and one array a side at the sampling pattern
vsample sample_in 0 {vddd*sample_level}
xbuf_sample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xsampler vinp vinn outp outn topp topn sample pga_en vdda 0 revtap_sampler
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xcdac_p topp vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp mid mid 0 revtap_cdac
xcdac_n topn vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn mid mid 0 revtap_cdac

.control
set wr_vecnames
set wr_singlescale

* ngspice's own search is slow on this amplifier and can stop on a false solution, so every
* operating point comes from 10 us of transient from rest, several times the start-up time.
save outp outn drivep driven vprobep#branch vproben#branch
let phase_margin = 360

* Each case runs twice: voltage injection, then current injection into the outputs, both sides in
* opposite phase for the differential loop and in phase for the common-mode loop. The two runs
* combine into T = (Tv Ti - 1)/(Tv + Ti + 2), which keeps every loading at the break.
* Case 3 is the common-mode loop at 12 dB.
foreach index 0 1 2 3
  foreach level 1 0
    set code = $index
    set common = 0
    set case = "0db"
    if $index eq 1
      set case = "6db"
    end
    if $index eq 2
      set case = "12db"
    end
    if $index eq 3
      set code = 2
      set common = 1
      set case = common
    end
    set load = hold
    if $level eq 1
      set load = track
    end

    alterparam gain_code = $code
    alterparam sample_level = $level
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

    * Margin at the last crossing of 0 dB. A loop that never reaches 0 dB has no margin, and its
    * measure is not run, because a failed one would keep the last case's value.
    if vecmax(loop_db) > 0
      meas ac crossover when loop_db=0 fall=last
      meas ac crossing_phase find loop_phase when loop_db=0 fall=last
      let margin = 180 + crossing_phase
      let crossover_mhz = crossover/1e6
    else
      echo "loop $case in $load never reaches 0 dB"
      let margin = 0
      let crossover_mhz = 0
    end
    let low_phase = loop_phase[0]
    let low_gain_db = loop_db[0]
    wrdata loop_{$case}_{$load}.data loop_db loop_phase

    * A loop gain that is not in phase with its drive at 10 Hz is positive feedback, so it has no margin.
    if abs(low_phase) > 45
      echo "loop $case in $load has a phase of $&low_phase degrees at 10 Hz"
      let margin = 0
    end
    echo "margin_{$case}_{$load}_deg = $&margin"
    echo "crossover_{$case}_{$load}_mhz = $&crossover_mhz"
    echo "loop_gain_{$case}_{$load}_db = $&low_gain_db"
    if margin < const.phase_margin
      let const.phase_margin = margin
    end

    * closed-loop bandwidth from the pins, track load
    if $common eq 0
      if $level eq 1
        alter @iprobep[acmag] = 0
        alter @iproben[acmag] = 0
        alter @vinp[acmag] = 0.5
        alter @vinn[acmag] = 0.5
        ac dec 20 10 1g
        let closed_db = db(v(outp) - v(outn))
        let band_edge = closed_db[0] - 3
        meas ac bandwidth when closed_db=band_edge fall=1
        let bandwidth_mhz = bandwidth/1e6
        echo "bandwidth_{$case}_mhz = $&bandwidth_mhz"
      end
    end
  end
end

* small-signal step at 0 dB in track
alterparam gain_code = 0
alterparam sample_level = 1
reset
optran 0 0 0 50n 10u 0
tran 2n 6u
let output = v(outp) - v(outn)
meas tran initial find output at=0.99u
meas tran final find output at=6u
meas tran peak max output from=1u to=6u
let overshoot = 100*(peak - final)/(final - initial)
rusage time

let worst_margin = const.phase_margin
echo "phase_margin_deg = $&worst_margin"
echo "overshoot_0db_pct = $&overshoot"
.endc

.end
