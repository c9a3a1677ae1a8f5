revtap drivers: what each switching bit leaves on the static bottom plates at the strobe

.param vddd=1.8 vrefp=1.35 vrefn=0.35
.param unit=19.8f
* one unit of top-plate residue against the 272 units on each top plate, in LSB of 1.83 mV
.csparam lsb_per_unit_volt={1/272/1.83m}

* supplies and references, as the macro's benches feed them
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 100
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 100

* MID from the string's middle tap, about 125 kohm
vmid mid_src 0 {(vrefp + vrefn)/2}
rmid mid_src mid 125k

* one DAC edge every 250 ns from 100 ns, bit 7 first, each bit set once and left set
vdac7 dac7_in 0 PWL(0 0 100n 0 100.1n {vddd})
vdac6 dac6_in 0 PWL(0 0 350n 0 350.1n {vddd})
vdac5 dac5_in 0 PWL(0 0 600n 0 600.1n {vddd})
vdac4 dac4_in 0 PWL(0 0 850n 0 850.1n {vddd})
vdac3 dac3_in 0 PWL(0 0 1100n 0 1100.1n {vddd})
vdac2 dac2_in 0 PWL(0 0 1350n 0 1350.1n {vddd})
vdac1 dac1_in 0 PWL(0 0 1600n 0 1600.1n {vddd})
vdac0 dac0_in 0 PWL(0 0 1850n 0 1850.1n {vddd})

* logic outputs through kit buffers, the bank idle on MID
xbuf_dac7 dac7_in 0 0 vddd vddd dac7 sky130_fd_sc_hd__buf_2
xbuf_dac6 dac6_in 0 0 vddd vddd dac6 sky130_fd_sc_hd__buf_2
xbuf_dac5 dac5_in 0 0 vddd vddd dac5 sky130_fd_sc_hd__buf_2
xbuf_dac4 dac4_in 0 0 vddd vddd dac4 sky130_fd_sc_hd__buf_2
xbuf_dac3 dac3_in 0 0 vddd vddd dac3 sky130_fd_sc_hd__buf_2
xbuf_dac2 dac2_in 0 0 vddd vddd dac2 sky130_fd_sc_hd__buf_2
xbuf_dac1 dac1_in 0 0 vddd vddd dac1 sky130_fd_sc_hd__buf_2
xbuf_dac0 dac0_in 0 0 vddd vddd dac0 sky130_fd_sc_hd__buf_2
xbuf_bank_up 0 0 0 vddd vddd bank_up sky130_fd_sc_hd__buf_2
xbuf_bank_dn 0 0 0 vddd vddd bank_dn sky130_fd_sc_hd__buf_2

xdrivers dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 bank_up bank_dn
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ btp2 btp4 btn2 btn4 mid vrefp vrefn vdda 0 revtap_drivers

* lumped arrays: binary groups, bank and extension unit, 10 units of parasitic on each top plate
cp7 topp bp7 {128*unit}
cp6 topp bp6 {64*unit}
cp5 topp bp5 {32*unit}
cp4 topp bp4 {16*unit}
cp3 topp bp3 {8*unit}
cp2 topp bp2 {4*unit}
cp1 topp bp1 {2*unit}
cp0 topp bp0 {1*unit}
cptp2 topp btp2 {2*unit}
cptp4 topp btp4 {4*unit}
cpext topp mid {1*unit}
cppar topp 0 {10*unit}
cn7 topn bn7 {128*unit}
cn6 topn bn6 {64*unit}
cn5 topn bn5 {32*unit}
cn4 topn bn4 {16*unit}
cn3 topn bn3 {8*unit}
cn2 topn bn2 {4*unit}
cn1 topn bn1 {2*unit}
cn0 topn bn0 {1*unit}
cntn2 topn btn2 {2*unit}
cntn4 topn btn4 {4*unit}
cnext topn mid {1*unit}
cnpar topn 0 {10*unit}
rbias_p topp mid_src 1G
rbias_n topn mid_src 1G

.control
save topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btp2 btp4 btn2 btn4
tran 0.1n 2.1u 0 0.2n
rusage time

let top_diff = topp - topn
let threshold = 0.1*1.83m
let crosstalk_lsb = 0
let settle_ns = 0

* units on each plate; the switching bit's pair is weighted 0 for its own edge
let full_bp7 = 128
let full_bp6 = 64
let full_bp5 = 32
let full_bp4 = 16
let full_bp3 = 8
let full_bp2 = 4
let full_bp1 = 2
let full_bp0 = 1
let full_btp2 = 2
let full_btp4 = 4
let full_btn2 = 2
let full_btn4 = 4
foreach bit 7 6 5 4 3 2 1 0
  let full_bn$bit = full_bp$bit
end

* every static plate at the strobe against its level just before the edge, in LSB at the top
foreach bit 7 6 5 4 3 2 1 0
  let edge = 100n + (7 - $bit)*250n
  let before = edge - 1n
  let strobe = edge + 125n
  let final = edge + 245n
  let worst$bit = 0
  foreach plate bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btp2 btp4 btn2 btn4
    let weight_$plate = full_$plate
  end
  let weight_bp$bit = 0
  let weight_bn$bit = 0
  foreach plate bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btp2 btp4 btn2 btn4
    meas tran before$bit$plate find $plate at=$&before
    meas tran strobe$bit$plate find $plate at=$&strobe
    let deviation = abs(strobe$bit$plate - before$bit$plate)*weight_$plate*lsb_per_unit_volt
    let worst$bit = max(worst$bit, deviation)
  end
  let crosstalk_lsb = max(crosstalk_lsb, worst$bit)

  * settling: the last time the top difference is more than 0.1 LSB from its level at 245 ns
  meas tran final_$bit find top_diff at=$&final
  let outside = (abs(top_diff - final_$bit) gt threshold)*(time gt edge)*(time lt final)
  let last_out = vecmax(outside*time)
  if last_out le 0
    echo "no top-plate step found after the edge of bit $bit"
    quit 1
  end
  let settle_b$bit = 1e9*(last_out - edge)
  let settle_ns = max(settle_ns, settle_b$bit)
end

let crosstalk_b7_lsb = worst7
let crosstalk_b6_lsb = worst6
let settle_b7_ns = settle_b7
let settle_b0_ns = settle_b0
print crosstalk_lsb crosstalk_b7_lsb crosstalk_b6_lsb settle_ns settle_b7_ns settle_b0_ns
.endc

.end
