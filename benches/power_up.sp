revtap power-up: supplies, references and input ramped from zero, four frames of one input read on DVALID

.include ../cells/revtap.spice
.include ../cells/revtap_cdac.spice
.include ../cells/revtap_sampler.spice
.include ../cells/revtap_pga.spice
.include ../cells/revtap_drivers.spice
.include ../cells/revtap_core.spice
.include ../rtl/revtap_sar_cosim.spice

.param vddd=1.8 vrefp=1.35 vrefn=0.35 vcm=0.85

* case 0: direct near -0.7 V; 1: direct near +0.5 V; 2: through the PGA at 12 dB near -0.175 V;
* 3: supplies long up, RST_N low for 1 us in the middle of a conversion, direct near +0.5 V
.param power_case=0
.param pga_on={power_case == 2 ? 1 : 0}
.param gain={power_case == 2 ? 4 : 1}
.param vin={power_case == 0 ? -0.7+0.6m : (power_case == 2 ? (-0.7+0.6m)/4 : 0.5+0.6m)}
.param start_level={power_case == 3 ? 1 : 0}
.param running_before_pulse={power_case == 3 ? 1 : 0}

* supplies, references and input from zero over 10 us, so the references stay below VDDA
vvdda vdda 0 PWL(0 {start_level*vdd} 10u {vdd})
vvssa vssa 0 0
vvddd vddd 0 PWL(0 {start_level*vddd} 10u {vddd})
vvssd vssd 0 0
vvrefp vrefp_src 0 PWL(0 {start_level*vrefp} 10u {vrefp})
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 PWL(0 {start_level*vrefn} 10u {vrefn})
rvrefn vrefn_src vrefn 100
vinp vinp_src 0 PWL(0 {start_level*(vcm+vin/2)} 10u {vcm+vin/2})
rvinp vinp_src vinp 1k
vinn vinn_src 0 PWL(0 {start_level*(vcm-vin/2)} 10u {vcm-vin/2})
rvinn vinn_src vinn 1k

* The clock and the static pins come from the chip's VDDD domain, so they ramp with it.
vclk_unit clk_unit 0 PULSE(0 1 0 2n 2n 123n 250n)
bclk clk_src 0 v=v(vddd)*v(clk_unit)
rclk clk_src clk 50
bpga_en pga_en 0 v={pga_on}*v(vddd)
bgain1 gain1 0 v={pga_on}*v(vddd)
vgain0 gain0 0 0
vtest test 0 0

* RST_N rises 2.06 us after the ramp, 60 ns after a rising edge and 65 ns before a falling one;
* in case 3 it first rises at 2.06 us and falls 60 ns after the edge at 11 us, in the trial of bit 4 of a
* conversion
vrst_unit rst_unit 0 PWL(0 0 2.06u 0 2.062u {running_before_pulse} 11.06u {running_before_pulse} 11.062u 0
+ 12.06u 0 12.062u 1)
brst rst_n 0 v=v(vddd)*v(rst_unit)

xdut vinp vinn vrefp vrefn vdda vssa vddd vssd clk rst_n vddd test pga_en gain1 gain0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dtag1 dtag0 revtap

* the code that an ideal converter gives, for the frame 4 check
videal ideal 0 {512 + 512*gain*vin}

.control
save dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid rst_n ideal
+ xdut.dac7 xdut.dac6 xdut.dac5 xdut.dac4 xdut.dac3 xdut.dac2 xdut.dac1 xdut.dac0
+ xdut.ext3 xdut.ext2 xdut.ext1 xdut.ext0 xdut.topp xdut.topn
tran 5n 32.45u 0 25n
rusage time

* Each code is read on DVALID, half a cycle after it rises. The DAC and EXT then still hold the
* frame's last trial, so their code must equal DOUT unless the logic went wrong.
let code = (dout9 gt 0.5)*512 + (dout8 gt 0.5)*256 + (dout7 gt 0.5)*128 + (dout6 gt 0.5)*64 + (dout5 gt 0.5)*32 + (dout4 gt 0.5)*16 + (dout3 gt 0.5)*8 + (dout2 gt 0.5)*4 + (dout1 gt 0.5)*2 + (dout0 gt 0.5)
let dac_code = (xdut.dac7 gt 0.5)*512 + (xdut.dac6 gt 0.5)*256 + (xdut.dac5 gt 0.5)*128 + (xdut.dac4 gt 0.5)*64 + (xdut.dac3 gt 0.5)*32 + (xdut.dac2 gt 0.5)*16 + (xdut.dac1 gt 0.5)*8 + (xdut.dac0 gt 0.5)*4 + (xdut.ext1 gt 0.5) + (xdut.ext2 gt 0.5)*2 + (xdut.ext3 gt 0.5)*3
let ext_selects = (xdut.ext0 gt 0.5) + (xdut.ext1 gt 0.5) + (xdut.ext2 gt 0.5) + (xdut.ext3 gt 0.5)
let residue = (xdut.topp - xdut.topn)*1000

meas tran release_time when rst_n=0.85 rise=last
meas tran ideal_code find ideal at=1u

* The logic takes the release on the next rising edge of CLK, and frame n raises DVALID n x 20
* cycles after that edge. A frame is read only if DVALID is low 50 ns before its edge and high
* 125 ns after it, and the figures need all four, so a frame that is missing or late leaves them out.
let release_edge = ceil(release_time/250n)*250n
let frames_read = 0
let logic_errors = 0
foreach frame 1 2 3 4
  let edge_time = release_edge + $frame*5u
  let before_time = edge_time - 50n
  let after_time = edge_time + 125n
  meas tran valid_before find dvalid at=$&before_time
  meas tran valid_after find dvalid at=$&after_time
  if (valid_before lt 0.85) and (valid_after gt 0.85)
    meas tran valid_time when dvalid=0.85 rise=1 td=$&before_time
    let read_time = valid_time + 125n
    meas tran code{$frame} find code at=$&read_time
    meas tran dac_code{$frame} find dac_code at=$&read_time
    meas tran residue{$frame}_mv find residue at=$&read_time
    meas tran code_now find code at=$&read_time
    meas tran dac_code_now find dac_code at=$&read_time
    meas tran selects find ext_selects at=$&read_time
    if (code_now ne dac_code_now) or (selects ne 1)
      let logic_errors = logic_errors + 1
    end
    let frame_time = (valid_time - release_time)*1e6
    echo "frame{$frame}_after_release_us = $&frame_time"
    let frames_read = frames_read + 1
  end
end

* frames 1 and 2 against frame 4, and frame 4 against the ideal code
if frames_read eq 4
  let first_frames_lsb = max(abs(code1 - code4), abs(code2 - code4))
  let frame4_error_lsb = abs(code4 - ideal_code)
  echo "first_frames_lsb = $&first_frames_lsb"
  echo "frame4_error_lsb = $&frame4_error_lsb"
  echo "logic_errors = $&logic_errors"
  let residue_mv = residue4_mv
  echo "residue_mv = $&residue_mv"
end
.endc

.end
