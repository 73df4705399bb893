* ortdss power stage step testbench

.include $ROOT/benches/stage.inc

* Decoder codes
* Steps: up 3 to 2 at 100 ns and 2 to 1 at 200 ns, down again at 300 and 400 ns, to VR4 at 500 ns,
* band 0 to 3 and back at 600 and 700 ns, a 50 ns staircase from 800 ns, and jumps whose one-hot
* code passes the middle levels 2.5 ns apart from 1150 ns (two levels) and 1350 ns (three levels),
* then band 3 from 1550 ns and a jump to band 1 at 1650 ns.
VSEL1 SEL1_SRC 0 pwl(0n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0 600n 0 600.05n {vdd} 700n {vdd} 700.05n 0 900n 0 900.05n {vdd} 950n {vdd} 950.05n 0 1355n 0 1355.05n {vdd} 1450n {vdd} 1450.05n 0 1550n 0 1550.05n {vdd} 1650n {vdd} 1650.05n 0)
VSEL2 SEL2_SRC 0 pwl(0n 0 100n 0 100.05n {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd} 400n {vdd} 400.05n 0 850n 0 850.05n {vdd} 900n {vdd} 900.05n 0 950n 0 950.05n {vdd} 1000n {vdd} 1000.05n 0 1152.5n 0 1152.55n {vdd} 1250n {vdd} 1250.05n 0 1352.5n 0 1352.55n {vdd} 1355n {vdd} 1355.05n 0 1450n 0 1450.05n {vdd} 1452.5n {vdd} 1452.55n 0)
VSEL3 SEL3_SRC 0 pwl(0n {vdd} 100n {vdd} 100.05n 0 400n 0 400.05n {vdd} 500n {vdd} 500.05n 0 800n 0 800.05n {vdd} 850n {vdd} 850.05n 0 1000n 0 1000.05n {vdd} 1050n {vdd} 1050.05n 0 1150n 0 1150.05n {vdd} 1152.5n {vdd} 1152.55n 0 1250n 0 1250.05n {vdd} 1252.5n {vdd} 1252.55n 0 1350n 0 1350.05n {vdd} 1352.5n {vdd} 1352.55n 0 1452.5n 0 1452.55n {vdd} 1455n {vdd} 1455.05n 0 1650n 0 1650.05n {vdd})
VSEL4 SEL4_SRC 0 pwl(0n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0 700n 0 700.05n {vdd} 800n {vdd} 800.05n 0 1050n 0 1050.05n {vdd} 1150n {vdd} 1150.05n 0 1252.5n 0 1252.55n {vdd} 1350n {vdd} 1350.05n 0 1455n 0 1455.05n {vdd} 1550n {vdd} 1550.05n 0)
VABOVE2 ABOVE2_SRC 0 pwl(0n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0 600n 0 600.05n {vdd} 700n {vdd} 700.05n 0 900n 0 900.05n {vdd} 950n {vdd} 950.05n 0 1355n 0 1355.05n {vdd} 1450n {vdd} 1450.05n 0 1550n 0 1550.05n {vdd} 1650n {vdd} 1650.05n 0)
VABOVE3 ABOVE3_SRC 0 pwl(0n 0 100n 0 100.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd} 700n {vdd} 700.05n 0 850n 0 850.05n {vdd} 1000n {vdd} 1000.05n 0 1152.5n 0 1152.55n {vdd} 1250n {vdd} 1250.05n 0 1352.5n 0 1352.55n {vdd} 1452.5n {vdd} 1452.55n 0 1550n 0 1550.05n {vdd} 1650n {vdd} 1650.05n 0)
VABOVE4 ABOVE4_SRC 0 pwl(0n {vdd} 500n {vdd} 500.05n 0 600n 0 600.05n {vdd} 700n {vdd} 700.05n 0 800n 0 800.05n {vdd} 1050n {vdd} 1050.05n 0 1150n 0 1150.05n {vdd} 1252.5n {vdd} 1252.55n 0 1350n 0 1350.05n {vdd} 1455n {vdd} 1455.05n 0 1550n 0 1550.05n {vdd})

.save v(OUT) v(VR1) v(VR2) v(VR3) v(VR4)
.save v(vmax1) v(vmax2) v(vmax3) v(vmax4)
.save v(xpower.gate1) v(xpower.gate2) v(xpower.gate3) v(xpower.gate4)
.save v(xpower.rail1) v(xpower.rail2) v(xpower.rail3) v(xpower.rail4)
.save v(xpower.out1) v(xpower.out2) v(xpower.out3) v(xpower.out4)
.save @n.xpower.xsw1.xm1.nsg13_hv_pmos[ids] @n.xpower.xsw2.xm1.nsg13_hv_pmos[ids]
.save @n.xpower.xsw3.xm1.nsg13_hv_pmos[ids] @n.xpower.xsw4.xm1.nsg13_hv_pmos[ids]

.control
set num_threads=1
* Take every operating point from a supply ramp, because Newton does not always converge
* from scratch with the ties of an off switch in their window. The ramp runs 2 us, nearly
* seven time constants of the rail capacitors behind 30 mohm, so the rails are within a few mV
* of settled at the start.
optran 0 0 0 1n 2u 20n

* Cap the step at 0.1 ns only around the code edges
* Each window opens 1 ns before an edge and closes 15 ns after it, or 40 ns after the jumps
* whose wells and slew are read over 40 ns. Between windows nostepsizelimit lifts the cap to a
* fiftieth of the run, so the truncation error alone sets the step. ngspice reads the cap
* again at each resume.
foreach edge 100 200 300 400 500 800 850 900 950 1000 1050 1150 1250 1350 1550
  let opening = ($edge - 1) * 1e-9
  let closing = ($edge + 15) * 1e-9
  stop when time = $&opening
  stop when time = $&closing
end
foreach edge 600 700 1450 1650
  let opening = ($edge - 1) * 1e-9
  let closing = ($edge + 40) * 1e-9
  stop when time = $&opening
  stop when time = $&closing
end
set nostepsizelimit
tran 0.1n 1750n
let window = 0
while window lt 19
  unset nostepsizelimit
  resume
  set nostepsizelimit
  resume
  let window = window + 1
end

* Print the start state
.include $ROOT/benches/stage_start.inc

* Sign the switch currents, positive from the rail into OUT
* PSP reports ids in its own source-to-drain sense, which follows the higher terminal,
* so the direction is taken from the terminal voltages.
let isw1 = @n.xpower.xsw1.xm1.nsg13_hv_pmos[ids] * (2 * (v(xpower.rail1) ge v(xpower.out1)) - 1)
let isw2 = @n.xpower.xsw2.xm1.nsg13_hv_pmos[ids] * (2 * (v(xpower.rail2) ge v(xpower.out2)) - 1)
let isw3 = @n.xpower.xsw3.xm1.nsg13_hv_pmos[ids] * (2 * (v(xpower.rail3) ge v(xpower.out3)) - 1)
let isw4 = @n.xpower.xsw4.xm1.nsg13_hv_pmos[ids] * (2 * (v(xpower.rail4) ge v(xpower.out4)) - 1)
let isupply = isw1 + isw2 + isw3 + isw4
let starved = isupply lt (0.9 * v(OUT) / 25)
let idle = (abs(isw1) lt 1m) * (abs(isw2) lt 1m) * (abs(isw3) lt 1m) * (abs(isw4) lt 1m)

* Measure the drop of each rail once settled
meas tran out_vr3 find v(OUT) at=95n
meas tran pin_vr3 find v(VR3) at=95n
meas tran out_vr2 find v(OUT) at=195n
meas tran pin_vr2 find v(VR2) at=195n
meas tran out_vr1 find v(OUT) at=295n
meas tran pin_vr1 find v(VR1) at=295n
meas tran out_vr4 find v(OUT) at=595n
meas tran pin_vr4 find v(VR4) at=595n
let drop1 = (pin_vr1 - out_vr1) * 1000
let drop2 = (pin_vr2 - out_vr2) * 1000
let drop3 = (pin_vr3 - out_vr3) * 1000
let drop4 = (pin_vr4 - out_vr4) * 1000
echo "drop_vr1_mv = $&drop1"
echo "drop_vr2_mv = $&drop2"
echo "drop_vr3_mv = $&drop3"
echo "drop_vr4_mv = $&drop4"
echo "drop_mv = $&drop1"
echo "drop_mv = $&drop2"
echo "drop_mv = $&drop3"
echo "drop_mv = $&drop4"

* Measure dip and handover gap of every up-step
foreach ts 100 200 600 800 850 900 1150 1350 1550
  let tbefore = ($ts - 0.1) * 1e-9
  let tfrom = $ts * 1e-9
  let tto = ($ts + 25) * 1e-9
  meas tran vbefore find v(OUT) at=$&tbefore
  meas tran vlow min v(OUT) from=$&tfrom to=$&tto
  meas tran tstarved integ starved from=$&tfrom to=$&tto
  meas tran tidle integ idle from=$&tfrom to=$&tto
  let dip = (vbefore - vlow) * 1000
  let gap = tstarved * 1e9
  let dead = tidle * 1e9
  echo "up-step at $ts ns"
  echo "dip_mv = $&dip"
  echo "handover_gap_ns = $&gap"
  echo "dead_time_ns = $&dead"
end

* Measure dead time of every down-step
foreach ts 300 400 500 700 950 1000 1050 1250 1450 1650
  let tfrom = $ts * 1e-9
  let tto = ($ts + 25) * 1e-9
  meas tran tidle integ idle from=$&tfrom to=$&tto
  let dead = tidle * 1e9
  echo "down-step at $ts ns"
  echo "dead_time_ns = $&dead"
end

* Read every well of an off switch late in each band entered by a down-step
* The reading is the higher switch terminal minus the well, so a positive value is forward bias.
foreach ts 395 495 595
  let tread = $ts * 1e-9
  meas tran w1 find v(vmax1) at=$&tread
  meas tran w2 find v(vmax2) at=$&tread
  meas tran w3 find v(vmax3) at=$&tread
  meas tran w4 find v(vmax4) at=$&tread
  meas tran r1 find v(xpower.rail1) at=$&tread
  meas tran r2 find v(xpower.rail2) at=$&tread
  meas tran r3 find v(xpower.rail3) at=$&tread
  meas tran r4 find v(xpower.rail4) at=$&tread
  meas tran o1 find v(xpower.out1) at=$&tread
  meas tran o2 find v(xpower.out2) at=$&tread
  meas tran o3 find v(xpower.out3) at=$&tread
  meas tran o4 find v(xpower.out4) at=$&tread
  meas tran g1 find v(xpower.gate1) at=$&tread
  meas tran g2 find v(xpower.gate2) at=$&tread
  meas tran g3 find v(xpower.gate3) at=$&tread
  meas tran g4 find v(xpower.gate4) at=$&tread
  echo "wells after the down-step, read at $ts ns"
  let k = 1
  while k le 4
    let wk = w1 * (k eq 1) + w2 * (k eq 2) + w3 * (k eq 3) + w4 * (k eq 4)
    let rk = r1 * (k eq 1) + r2 * (k eq 2) + r3 * (k eq 3) + r4 * (k eq 4)
    let ok = o1 * (k eq 1) + o2 * (k eq 2) + o3 * (k eq 3) + o4 * (k eq 4)
    let gk = g1 * (k eq 1) + g2 * (k eq 2) + g3 * (k eq 3) + g4 * (k eq 4)
    if gk gt (wk - 0.4)
      let high = (rk gt ok) * rk + (rk le ok) * ok
      let err = (high - wk) * 1000
      echo "offwell_forward_bias_mv = $&err"
    end
    let k = k + 1
  end
end

* Follow switch 2 through the jumps from band 3 down to bands 0 and 1
foreach ts 700 1450 1650
  let tfrom = $ts * 1e-9
  let tto = ($ts + 40) * 1e-9
  let rail2 = v(xpower.rail2) - v(vmax2)
  meas tran fbr2 max rail2 from=$&tfrom to=$&tto
  let absw2 = abs(isw2)
  meas tran isw2max max absw2 from=$&tfrom to=$&tto
  let fbr2mv = fbr2 * 1000
  let isw2ma = isw2max * 1000
  echo "down-jump from band 3 at $ts ns"
  echo "jump_vr2_minus_vmax2_mv = $&fbr2mv"
  echo "jump_switch2_current_ma = $&isw2ma"
end

* Follow the passed wells and the OUT slew on the band 0 to 3 jump
let outmax2 = v(xpower.out2) - v(vmax2)
let outmax3 = v(xpower.out3) - v(vmax3)
let outmax4 = v(xpower.out4) - v(vmax4)
meas tran fbo2 max outmax2 from=600n to=640n
meas tran fbo3 max outmax3 from=600n to=640n
meas tran fbo4 max outmax4 from=600n to=640n
let slew = deriv(v(OUT))
meas tran slewmax max slew from=600n to=640n
let fbo2mv = fbo2 * 1000
let fbo3mv = fbo3 * 1000
let fbo4mv = fbo4 * 1000
let slewvns = slewmax * 1e-9
echo "band 0 to 3 jump at 600 ns"
echo "jump_out_minus_vmax2_mv = $&fbo2mv"
echo "jump_out_minus_vmax3_mv = $&fbo3mv"
echo "jump_out_minus_vmax4_mv = $&fbo4mv"
echo "jump_out_slew_v_per_ns = $&slewvns"

* Take reverse current of each switch while its gate is off
let off1 = v(xpower.gate1) gt (v(vmax1) - 0.4)
let off2 = v(xpower.gate2) gt (v(vmax2) - 0.4)
let off3 = v(xpower.gate3) gt (v(vmax3) - 0.4)
let off4 = v(xpower.gate4) gt (v(vmax4) - 0.4)
let rev1 = vecmax(-isw1 * off1) * 1000
let rev2 = vecmax(-isw2 * off2) * 1000
let rev3 = vecmax(-isw3 * off3) * 1000
let rev4 = vecmax(-isw4 * off4) * 1000
echo "reverse_current_sw1_ma = $&rev1"
echo "reverse_current_sw2_ma = $&rev2"
echo "reverse_current_sw3_ma = $&rev3"
echo "reverse_current_sw4_ma = $&rev4"
echo "reverse_current_ma = $&rev1"
echo "reverse_current_ma = $&rev2"
echo "reverse_current_ma = $&rev3"
echo "reverse_current_ma = $&rev4"

* Take the worst forward bias of each well junction after start-up
let settled = time gt 5n
let fbout1 = vecmax((v(xpower.out1) - v(vmax1)) * settled) * 1000
let fbrail1 = vecmax((v(xpower.rail1) - v(vmax1)) * settled) * 1000
let fbout2 = vecmax((v(xpower.out2) - v(vmax2)) * settled) * 1000
let fbrail2 = vecmax((v(xpower.rail2) - v(vmax2)) * settled) * 1000
let fbout3 = vecmax((v(xpower.out3) - v(vmax3)) * settled) * 1000
let fbrail3 = vecmax((v(xpower.rail3) - v(vmax3)) * settled) * 1000
let fbout4 = vecmax((v(xpower.out4) - v(vmax4)) * settled) * 1000
let fbrail4 = vecmax((v(xpower.rail4) - v(vmax4)) * settled) * 1000
let fb1 = (fbout1 gt fbrail1) * fbout1 + (fbout1 le fbrail1) * fbrail1
let fb2 = (fbout2 gt fbrail2) * fbout2 + (fbout2 le fbrail2) * fbrail2
let fb3 = (fbout3 gt fbrail3) * fbout3 + (fbout3 le fbrail3) * fbrail3
let fb4 = (fbout4 gt fbrail4) * fbout4 + (fbout4 le fbrail4) * fbrail4
echo "forward_bias_sw1_out_mv = $&fbout1"
echo "forward_bias_sw1_rail_mv = $&fbrail1"
echo "forward_bias_sw2_out_mv = $&fbout2"
echo "forward_bias_sw2_rail_mv = $&fbrail2"
echo "forward_bias_sw3_out_mv = $&fbout3"
echo "forward_bias_sw3_rail_mv = $&fbrail3"
echo "forward_bias_sw4_out_mv = $&fbout4"
echo "forward_bias_sw4_rail_mv = $&fbrail4"
echo "forward_bias_mv = $&fb1"
echo "forward_bias_mv = $&fb2"
echo "forward_bias_mv = $&fb3"
echo "forward_bias_mv = $&fb4"
.endc

.end
