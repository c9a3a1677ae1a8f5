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
xcdac_p topp VREFN VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFP MID MID revtap_cdac
xcdac_n topn VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN MID MID revtap_cdac
.ends fixture

* Four copies start at 10 us, at 0 dB and at 12 dB: two as VDDA finishes its 10 us ramp with
* PGA_EN tied to it, two as PGA_EN rises with VDDA long up. The 0 dB copies matter most, because
* there the summing nodes follow the outputs furthest when both start low.
vramp vdda_ramp 0 PWL(0 0 10u {vdd})
venable_supply vdda_enable 0 {vdd}
venable pga_en_enable 0 PWL(0 0 10u 0 10.001u {vdd})
vmid mid 0 {vcm}
vvddd vddd 0 {vddd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xbuf_sample vddd 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

xramp_low vdda_ramp vdda_ramp 0 mid vrefp vrefn sample outp_ramp_low outn_ramp_low fixture
xramp_high vdda_ramp vdda_ramp vdda_ramp mid vrefp vrefn sample outp_ramp_high outn_ramp_high fixture
xenable_low vdda_enable pga_en_enable 0 mid vrefp vrefn sample outp_enable_low outn_enable_low fixture
xenable_high vdda_enable pga_en_enable vdda_enable mid vrefp vrefn sample outp_enable_high outn_enable_high fixture

.control
save outp_ramp_low outn_ramp_low outp_ramp_high outn_ramp_high outp_enable_low outn_enable_low
+ outp_enable_high outn_enable_high xramp_low.xpga.xamplifier.bias_n xramp_high.xpga.xamplifier.bias_n
+ xenable_low.xpga.xamplifier.bias_n xenable_high.xpga.xamplifier.bias_n vramp#branch venable_supply#branch
tran 20n 40u 0 20n
rusage time

* A node has started once it stays within 10% of its level at 40 us. The time is counted from
* 10 us, where the supply ramp ends and PGA_EN rises, and a node that never leaves that band
* after 10 us counts as started at once.
define started_us(level) (vecmax(time*(time ge 10u)*(abs(level - level[length(level) - 1]) gt 0.1*abs(level[length(level) - 1]))) - 10u)*1e6
let startup = 0
foreach copy ramp_low ramp_high enable_low enable_high
  let bias_us = started_us(v(x{$copy}.xpga.xamplifier.bias_n))
  let outp_us = started_us(v(outp_{$copy}))
  let outn_us = started_us(v(outn_{$copy}))
  foreach node bias outp outn
    let settled = {$node}_us*({$node}_us gt 0)
    echo "startup_{$node}_{$copy}_us = $&settled"
    if settled > startup
      let startup = settled
    end
  end
end
echo "startup_us = $&startup"

* Supply current at rest, near zero if a reference never started. Each supply feeds two copies,
* so a copy resting at zero shows as half the current. The output levels show a copy resting with
* both outputs low.
meas tran current_ramp avg vramp#branch from=38u to=40u
meas tran current_enable avg venable_supply#branch from=38u to=40u
let current_ramp_ua = -current_ramp*1e6/2
let current_enable_ua = -current_enable*1e6/2
let final_current_ua = current_ramp_ua
if current_enable_ua < current_ramp_ua
  let final_current_ua = current_enable_ua
end
echo "current_ramp_ua = $&current_ramp_ua"
echo "current_enable_ua = $&current_enable_ua"
echo "final_current_ua = $&final_current_ua"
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
