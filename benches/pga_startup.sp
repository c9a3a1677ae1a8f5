revtap PGA start-up from a supply ramp and from PGA_EN rising

.include ../cells/revtap_pga.spice
.include ../cells/revtap_sampler.spice
.include ../cells/revtap_cdac.spice

.param vcm=0.85

* the PGA with its inputs at MID through 1 kohm, the sampler's PGA pair in track and one array a side
.subckt fixture VDDA PGA_EN GAIN1 MID VREFP VREFN SAMPLE OUTP OUTN
rinp MID inp 1k
rinn MID inn 1k
xpga inp inn OUTP OUTN PGA_EN GAIN1 0 MID VDDA 0 revtap_pga
xsampler inp inn OUTP OUTN topp topn SAMPLE PGA_EN VDDA 0 revtap_sampler
xcdac_p topp VREFN VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFP MID MID 0 revtap_cdac
xcdac_n topn VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN MID MID 0 revtap_cdac
.ends fixture

* Four copies start at 10 us, at 0 dB and at 12 dB: two as VDDA finishes its 10 us ramp with
* PGA_EN tied to it, two as PGA_EN rises with VDDA long up. The 0 dB copies matter most, because
* there the summing nodes follow the outputs furthest when both start low. Every copy has its
* own supply, so a copy resting at zero current shows in its own current.
vsupply_ramp_low vdda_ramp_low 0 PWL(0 0 10u {vdd})
vsupply_ramp_high vdda_ramp_high 0 PWL(0 0 10u {vdd})
vsupply_enable_low vdda_enable_low 0 {vdd}
vsupply_enable_high vdda_enable_high 0 {vdd}
venable pga_en_enable 0 PWL(0 0 10u 0 10.001u {vdd})
vmid mid 0 {vcm}
vvddd vddd 0 {vddd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xbuf_sample vddd 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

xramp_low vdda_ramp_low vdda_ramp_low 0 mid vrefp vrefn sample outp_ramp_low outn_ramp_low fixture
xramp_high vdda_ramp_high vdda_ramp_high vdda_ramp_high mid vrefp vrefn sample outp_ramp_high outn_ramp_high fixture
xenable_low vdda_enable_low pga_en_enable 0 mid vrefp vrefn sample outp_enable_low outn_enable_low fixture
xenable_high vdda_enable_high pga_en_enable vdda_enable_high mid vrefp vrefn sample outp_enable_high outn_enable_high fixture

.control
save mid outp_ramp_low outn_ramp_low outp_ramp_high outn_ramp_high outp_enable_low outn_enable_low
+ outp_enable_high outn_enable_high xramp_low.xpga.xamplifier.bias_n xramp_high.xpga.xamplifier.bias_n
+ xenable_low.xpga.xamplifier.bias_n xenable_high.xpga.xamplifier.bias_n
+ vsupply_ramp_low#branch vsupply_ramp_high#branch vsupply_enable_low#branch vsupply_enable_high#branch
tran 20n 40u 0 20n
rusage time

* A node has started once it stays within 10% of its running level, counted from 10 us, where
* the supply ramp ends and PGA_EN rises. The outputs run at MID. bias_n runs at its level at
* 40 us, but only above 0.3 V: a reference resting at zero current leaves it near ground, and a
* running one holds it at 0.58 to 0.65 V over the corners. A node that is not running at 40 us is
* given the whole 30 us.
define started_us(level, running) (vecmax(time*(time ge 10u)*(abs(level - running) gt 0.1*running)) - 10u)*1e6
let running_output = v(mid)[length(time) - 1]
let startup = 0
foreach copy ramp_low ramp_high enable_low enable_high
  let bias = v(x{$copy}.xpga.xamplifier.bias_n)
  let bias_final = bias[length(time) - 1]
  echo "bias_{$copy}_v = $&bias_final"
  let bias_us = 30
  if bias_final > 0.3
    let bias_us = started_us(bias, bias_final)
  end
  let outp_us = started_us(v(outp_{$copy}), running_output)
  let outn_us = started_us(v(outn_{$copy}), running_output)
  foreach node bias outp outn
    let settled = {$node}_us*({$node}_us gt 0)
    echo "startup_{$node}_{$copy}_us = $&settled"
    if settled > startup
      let startup = settled
    end
  end
end
echo "startup_us = $&startup"

* supply current at rest, near zero if a reference never started
let final_current_ua = 1e3
foreach copy ramp_low ramp_high enable_low enable_high
  meas tran current_{$copy} avg vsupply_{$copy}#branch from=38u to=40u
  let current_ua = -current_{$copy}*1e6
  echo "current_{$copy}_ua = $&current_ua"
  if current_ua < final_current_ua
    let final_current_ua = current_ua
  end
end
echo "final_current_ua = $&final_current_ua"

* the output levels show a copy resting with both outputs low
let lowest = 2
foreach copy ramp_low ramp_high enable_low enable_high
  let level = (v(outp_{$copy})[length(time) - 1] + v(outn_{$copy})[length(time) - 1])/2
  if level < lowest
    let lowest = level
  end
end
echo "lowest_common_mode_v = $&lowest"
.endc

.end
