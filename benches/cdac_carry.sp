revtap cdac: group capacitances to TOP of the extracted array, for the carry DNL

* every net held at 0 V, and one at a time given 1 V of AC
vtop top 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vbe be 0 dc 0 ac 0
vbt2 bt2 0 dc 0 ac 0
vbt4 bt4 0 dc 0 ac 0
vvssa vssa 0 0

xdut top b7 b6 b5 b4 b3 b2 b1 b0 be bt2 bt4 vssa revtap_cdac

.control
* a plate's capacitance to TOP is the current that its 1 V drives into vtop
* With TOP itself driven, the same current is everything on TOP, C_p included.
foreach plate b7 b6 b5 b4 b3 b2 b1 b0 be bt2 bt4 top
  alter @v{$plate}[acmag] = 1
  ac lin 1 1meg 1meg
  let capacitance = mag(i(vtop))/(2*pi*1e6)*1e15
  echo "c_{$plate}_ff = $&capacitance"
  alter @v{$plate}[acmag] = 0
end
.endc

.end
