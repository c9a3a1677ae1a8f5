* revtap_drivers bottom-plate settling testbench

.include ../../cells/revtap_drivers.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param unit=21.8f
.csparam vdd={vdd}
.option method=gear reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_source vrefp_ideal 0 1.35
vrefn_source vrefn_ideal 0 0.35
rrefp vrefp_ideal vrefp 100
rrefn vrefn_ideal vrefn 100

* 100 kohm string, mid tap at 0.85 V with 25 kohm thevenin
xstring_high vrefp mid 0 sky130_fd_pr__res_high_po w=1.41 l=216
xstring_low mid vrefn 0 sky130_fd_pr__res_high_po w=1.41 l=216

* logic stimulus through kit buffers on vddd
.param t1=1.5u t2=2.5u t3=3.5u t4=4.5u t5=5.5u t6=6.5u t7=7.5u t8=8.5u t9=9.5u t10=10.5u t11=11.5u
vmsb msb_in 0 pwl(0 0 {t2} 0 {t2+0.1n} {vdd} {t3} {vdd} {t3+0.1n} 0 {t4} 0 {t4+0.1n} {vdd}
+ {t5} {vdd} {t5+0.1n} 0 {t7} 0 {t7+0.1n} {vdd} {t8} {vdd} {t8+0.1n} 0)
vlow low_in 0 pwl(0 0 {t4} 0 {t4+0.1n} {vdd} {t5} {vdd} {t5+0.1n} 0 {t6} 0 {t6+0.1n} {vdd}
+ {t7} {vdd} {t7+0.1n} 0)
vbit6 bit6_in 0 pwl(0 0 {t4} 0 {t4+0.1n} {vdd} {t5} {vdd} {t5+0.1n} 0 {t6} 0 {t6+0.1n} {vdd}
+ {t7} {vdd} {t7+0.1n} 0 {t9} 0 {t9+0.1n} {vdd})
vup up_in 0 pwl(0 {vdd} {t1} {vdd} {t1+0.1n} 0)
vdown down_in 0 pwl(0 0 {t10} 0 {t10+0.1n} {vdd} {t11} {vdd} {t11+0.1n} 0)
xbuf7 msb_in 0 0 vddd vddd dac7 sky130_fd_sc_hd__buf_2
xbuf6 bit6_in 0 0 vddd vddd dac6 sky130_fd_sc_hd__buf_2
xbuf5 low_in 0 0 vddd vddd dac5 sky130_fd_sc_hd__buf_2
xbuf4 low_in 0 0 vddd vddd dac4 sky130_fd_sc_hd__buf_2
xbuf3 low_in 0 0 vddd vddd dac3 sky130_fd_sc_hd__buf_2
xbuf2 low_in 0 0 vddd vddd dac2 sky130_fd_sc_hd__buf_2
xbuf1 low_in 0 0 vddd vddd dac1 sky130_fd_sc_hd__buf_2
xbuf0 low_in 0 0 vddd vddd dac0 sky130_fd_sc_hd__buf_2
xbufup up_in 0 0 vddd vddd bank_up sky130_fd_sc_hd__buf_2
xbufdown down_in 0 0 vddd vddd bank_dn sky130_fd_sc_hd__buf_2

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 bank_up bank_dn
+ bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ btp2 btp4 btn2 btn4 mid vrefp vrefn vdda 0 revtap_drivers

* p-side array
xcp7 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128
xcp6 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
xcp5 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=32
xcp4 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xcp3 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xcp2 top_p bp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xcp1 top_p bp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcp0 top_p bp0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xcpx top_p extension_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xcpb2 top_p btp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcpb4 top_p btp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4

* n-side array
xcn7 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128
xcn6 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
xcn5 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=32
xcn4 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xcn3 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xcn2 top_n bn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xcn1 top_n bn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcn0 top_n bn0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xcnx top_n extension_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xcnb2 top_n btn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcnb4 top_n btn4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4

* estimated wires, 10 % of each bottom plate and 0.15 pF per top plate
cwtp top_p 0 0.15p
cwtn top_n 0 0.15p
cwp7 bp7 0 {12.8*unit}
cwp6 bp6 0 {6.4*unit}
cwp5 bp5 0 {3.2*unit}
cwp4 bp4 0 {1.6*unit}
cwp3 bp3 0 {0.8*unit}
cwp2 bp2 0 {0.4*unit}
cwp1 bp1 0 {0.2*unit}
cwp0 bp0 0 {0.1*unit}
cwpb2 btp2 0 {0.2*unit}
cwpb4 btp4 0 {0.4*unit}
cwn7 bn7 0 {12.8*unit}
cwn6 bn6 0 {6.4*unit}
cwn5 bn5 0 {3.2*unit}
cwn4 bn4 0 {1.6*unit}
cwn3 bn3 0 {0.8*unit}
cwn2 bn2 0 {0.4*unit}
cwn1 bn1 0 {0.2*unit}
cwn0 bn0 0 {0.1*unit}
cwnb2 btn2 0 {0.2*unit}
cwnb4 btn4 0 {0.4*unit}

* extension unit parked on a string tap
vtap tap_ideal 0 0.85
rtapp tap_ideal extension_p 25k
rtapn tap_ideal extension_n 25k

* top plates sampled at 0.85 V, floating from 1 us
vreset reset 0 pwl(0 1 1u 1 1.001u 0)
vcommon common 0 0.85
sresetp top_p common reset 0 sampler
sresetn top_n common reset 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15

.save v(top_p) v(top_n) v(mid) v(btp4) v(btn4) v(btp2)
+ v(dac7) v(dac6) v(dac0) v(bp7) v(bn7) v(bp6) v(bn6) v(bp0) v(bn0) v(bank_up) v(bank_dn)
+ i(vdda) i(vrefp_source) i(vrefn_source)

.control
set num_threads=1
tran 0.05n 12.4u 0 0.5n
let half = vdd/2
let failures = 0

* top-plate error 100 ns after each dac edge, against the value 800 ns later
let worst = 0
let msb = 0
foreach edge 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5
  set signal = dac7
  if $edge = 6.5
    set signal = dac0
  end
  if $edge = 9.5
    set signal = dac6
  end
  let tstart = $edge*1e-6
  let tedge = -1
  meas tran tedge when v($signal)=$&half td=$&tstart cross=1
  if tedge < tstart
    let failures = failures + 1
  end
  let tnear = tedge + 100e-9
  let tfar = tedge + 800e-9
  meas tran pnear find v(top_p) at=$&tnear
  meas tran pfar find v(top_p) at=$&tfar
  meas tran nnear find v(top_n) at=$&tnear
  meas tran nfar find v(top_n) at=$&tfar
  let error = 1e3*max(abs(pnear - pfar), abs(nnear - nfar))
  let microvolt = 1e3*error
  echo $signal edge at $edge us top_p $&pfar V top_n $&nfar V error $&microvolt uV
  if error > worst
    let worst = error
  end
  if $edge < 4
    if error > msb
      let msb = error
    end
  end
end
let settle_top_msb_mv = msb
let settle_top_worst_mv = worst
print settle_top_msb_mv settle_top_worst_mv

* bank moves from a reference to mid
let tau = 0
let move = 0
foreach edge 1.5 11.5
  set signal = bank_up
  if $edge = 11.5
    set signal = bank_dn
  end
  let tstart = $edge*1e-6
  let tedge = -1
  meas tran tedge when v($signal)=$&half td=$&tstart cross=1
  let tbefore = tedge - 10e-9
  let tnear = tedge + 100e-9
  let tfar = tedge + 800e-9
  meas tran start find v(btp4) at=$&tbefore
  meas tran final find v(btp4) at=$&tfar
  meas tran near find v(btp4) at=$&tnear
  let level = final + (start - final)*exp(-1)
  let tcross = -1
  meas tran tcross when v(btp4)=$&level td=$&tedge cross=1
  if tcross < tstart
    let failures = failures + 1
  end
  let delay = 1e9*(tcross - tedge)
  let microvolt = 1e6*abs(near - final)
  echo bank move at $edge us from $&start V to $&final V tau $&delay ns error $&microvolt uV
  let tau = max(tau, delay)
  let move = max(move, 1e-3*microvolt)
end
let bank_tau_ns = tau
let bank_move_settle_mv = move
print bank_tau_ns bank_move_settle_mv

* bank at mid under a 0.24 V top-plate step (bit 6)
let tedge = -1
meas tran tedge when v(dac6)=$&half td=9.5u cross=1
if tedge < 9.5e-6
  let failures = failures + 1
end
let tnear = tedge + 100e-9
let tfar = tedge + 800e-9
meas tran pnear find v(btp4) at=$&tnear
meas tran pfar find v(btp4) at=$&tfar
meas tran nnear find v(btn4) at=$&tnear
meas tran nfar find v(btn4) at=$&tfar
meas tran midfar find v(mid) at=$&tfar
let bank_settle_mv = 1e3*max(abs(pnear - pfar), abs(nnear - nfar))
let mid_offset_mv = 1e3*(midfar - 0.85)
print bank_settle_mv mid_offset_mv

* bp and bn crossing skew on the msb and on bit 0
let skew = 0
foreach edge 2.5 3.5 4.5 5.5
  let tstart = $edge*1e-6
  foreach bit 7 0
    let tp = -1
    let tn = -1
    meas tran tp when v(bp$bit)=0.85 td=$&tstart cross=1
    meas tran tn when v(bn$bit)=0.85 td=$&tstart cross=1
    if tp < tstart
      let failures = failures + 1
    end
    if tn < tstart
      let failures = failures + 1
    end
    let picoseconds = 1e12*(tn - tp)
    echo bit $bit edge at $edge us bn after bp by $&picoseconds ps
    let skew = max(skew, abs(tn - tp))
  end
end
let skew_ns = 1e9*skew
print skew_ns

* idle supply current and reference charge of an msb step
meas tran idle avg i(vdda) from=2.3u to=2.45u
meas tran refidle avg i(vrefp_source) from=2.3u to=2.45u
meas tran refcharge integ i(vrefp_source) from=2.45u to=3.45u
let idle_vdda_na = -1e9*idle
let ref_charge_msb_pc = -1e12*(refcharge - refidle*1e-6)
print idle_vdda_na ref_charge_msb_pc
print failures
.endc

.end
