handover jump of the band current when search falls
* By hand, from the project root, with nominal devices at tt 25 C: ngspice -b bench/handover_mc.sp
* bench/handover_mc.py swaps the lines between the hand-run marks for the corner's header and
* cells, and puts each seed's threshold shifts where the control block asks for them.

* hand-run header
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1.0 cfac=1.0 cwire=0.15e-15 sigvt=0.030
.include ../analog/band_dac.sp
.include ../analog/slew_rc.sp
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
.endc
* end of hand-run header

* A 100 GOhm shunt on every node lets the cold operating points converge with shifted DAC devices
* and draws 7 pA at most. Without it some seeds at -40 C found no operating point, and others
* landed 0.3 mV off, a fifth of the quarter-step judged here. Tighter tolerances stopped converging.
.options rshunt=1e11

Vdd vdd 0 {vdd}
Vsearch search 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac
Xslew nb_raw nb_band pb_band search vdd 0 slew_rc

* ring band devices, four stages of two halves, drains held at half the supply
Ntb1p tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb1n tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb2p tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb2n tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb3p tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb3n tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb4p tails nb_band 0 0 nmos_lvt l=100n nfin=96
Ntb4n tails nb_band 0 0 nmos_lvt l=100n nfin=96
Nhb1p heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb1n heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb2p heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb2n heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb3p heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb3n heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb4p heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Nhb4n heads pb_band vdd vdd pmos_lvt l=100n nfin=96
Vtails tails 0 {vdd/2}
Vheads heads 0 {vdd/2}
Cnbb nb_band 0 {cwire}
Cpbb pb_band 0 {cwire}

.control
* seed shifts

* supply read from its source, with no operating point
let level = @vdd[dc]
set supply = $&level

* every code, held by the followers and then free on the filters
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter vb0 dc = bit0 * $supply
  alter vb1 dc = bit1 * $supply
  alter vb2 dc = bit2 * $supply
  alter vb3 dc = bit3 * $supply
  alter vsearch dc = $supply
  op
  let held_tail_$code = -i(vtails)
  let held_head_$code = i(vheads)
  let held_tail_offset_$code = v(nb_band) - v(nb_raw)
  let held_head_offset_$code = v(pb_band) - v(xslew.pb_raw)
  print held_tail_$code held_head_$code held_tail_offset_$code held_head_offset_$code
  alter vsearch dc = 0
  op
  let free_tail_$code = -i(vtails)
  let free_head_$code = i(vheads)
  print free_tail_$code free_head_$code
end
.endc
.end
