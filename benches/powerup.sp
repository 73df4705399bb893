ortdss power-up bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc

* Three runs back to back, 110 us apart. Run 1 ramps the rails up in ascending order (VR4
* first) and down in descending order, run 2 the reverse, run 3 repeats run 1 with ENV in
* band 3. Each rail ramps over 10 us. VDD and VREF come up first and go down last.
.param vu={vrail1} vv={vrail2} vw={vrail3} vx={vrail4}
Vs1 SR1 0 PWL(0 0 35u 0 45u {vu} 65u {vu} 75u 0 115u 0 125u {vu} 205u {vu} 215u 0
+ 255u 0 265u {vu} 285u {vu} 295u 0)
Vs2 SR2 0 PWL(0 0 25u 0 35u {vv} 75u {vv} 85u 0 125u 0 135u {vv} 195u {vv} 205u 0
+ 245u 0 255u {vv} 295u {vv} 305u 0)
Vs3 SR3 0 PWL(0 0 15u 0 25u {vw} 85u {vw} 95u 0 135u 0 145u {vw} 185u {vw} 195u 0
+ 235u 0 245u {vw} 305u {vw} 315u 0)
Vs4 SR4 0 PWL(0 0 5u 0 15u {vx} 95u {vx} 105u 0 145u 0 155u {vx} 175u {vx} 185u 0
+ 225u 0 235u {vx} 315u {vx} 325u 0)

* control side, up first and down last
Vdd VDDS 0 PWL(0 0 1u {vdd} 106u {vdd} 107u 0 110u 0 111u {vdd} 216u {vdd} 217u 0
+ 220u 0 221u {vdd} 326u {vdd} 327u 0)
Vref VREFS 0 PWL(0 0 1u 1.0 106u 1.0 107u 0 110u 0 111u 1.0 216u 1.0 217u 0
+ 220u 0 221u 1.0 326u 1.0 327u 0)
Ibias 0 IBIAS PWL(0 0 1u 10u 106u 10u 107u 0 110u 0 111u 10u 216u 10u 217u 0
+ 220u 0 221u 10u 326u 10u 327u 0)
Vrst RST_S 0 PWL(0 0 2u 0 2.001u {vdd} 105u {vdd} 105.001u 0 112u 0 112.001u {vdd}
+ 215.5u {vdd} 215.501u 0 222u 0 222.001u {vdd} 325.5u {vdd} 325.501u 0)

* envelope in band 1, then band 3 for run 3
Venv ENV_SRC 0 PWL(0 0.75 219u 0.75 219.01u 0.97)

.control
set num_threads=1
save v(out) v(vr1) v(vr2) v(vr3) v(vr4)
+ v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)
+ v(xdut.xpower.gate1) v(xdut.xpower.gate2) v(xdut.xpower.gate3) v(xdut.xpower.gate4)
+ @n.xdut.xpower.xsw1.xm1.nsg13_hv_pmos[ids] @n.xdut.xpower.xsw2.xm1.nsg13_hv_pmos[ids]
+ @n.xdut.xpower.xsw3.xm1.nsg13_hv_pmos[ids] @n.xdut.xpower.xsw4.xm1.nsg13_hv_pmos[ids]
tran 10n 330u 0 20n

* switch current while its gate is within 0.3 V of its n-well
let off1 = abs(@n.xdut.xpower.xsw1.xm1.nsg13_hv_pmos[ids]) * ((v(xdut.vmax1) - v(xdut.xpower.gate1)) lt 0.3)
let off2 = abs(@n.xdut.xpower.xsw2.xm1.nsg13_hv_pmos[ids]) * ((v(xdut.vmax2) - v(xdut.xpower.gate2)) lt 0.3)
let off3 = abs(@n.xdut.xpower.xsw3.xm1.nsg13_hv_pmos[ids]) * ((v(xdut.vmax3) - v(xdut.xpower.gate3)) lt 0.3)
let off4 = abs(@n.xdut.xpower.xsw4.xm1.nsg13_hv_pmos[ids]) * ((v(xdut.vmax4) - v(xdut.xpower.gate4)) lt 0.3)

* higher terminal of each switch
let high1 = (v(vr1) gt v(out)) * v(vr1) + (v(vr1) le v(out)) * v(out)
let high2 = (v(vr2) gt v(out)) * v(vr2) + (v(vr2) le v(out)) * v(out)
let high3 = (v(vr3) gt v(out)) * v(vr3) + (v(vr3) le v(out)) * v(out)
let high4 = (v(vr4) gt v(out)) * v(vr4) + (v(vr4) le v(out)) * v(out)
let well1 = abs(v(xdut.vmax1) - high1)
let well2 = abs(v(xdut.vmax2) - high2)
let well3 = abs(v(xdut.vmax3) - high3)
let well4 = abs(v(xdut.vmax4) - high4)

* junction forward bias, both terminals of every switch
let fwd1 = high1 - v(xdut.vmax1)
let fwd2 = high2 - v(xdut.vmax2)
let fwd3 = high3 - v(xdut.vmax3)
let fwd4 = high4 - v(xdut.vmax4)

* report each run
let starts = vector(3)*110u
let run = 0
while run < 3
  let base = starts[run]
  let t0 = base
  let t1 = base + 110u
  let s0 = base + 60u
  let s1 = base + 64u
  meas tran c1 max off1 from=$&t0 to=$&t1
  meas tran c2 max off2 from=$&t0 to=$&t1
  meas tran c3 max off3 from=$&t0 to=$&t1
  meas tran c4 max off4 from=$&t0 to=$&t1
  meas tran w1 avg well1 from=$&s0 to=$&s1
  meas tran w2 avg well2 from=$&s0 to=$&s1
  meas tran w3 avg well3 from=$&s0 to=$&s1
  meas tran w4 avg well4 from=$&s0 to=$&s1
  meas tran f1 max fwd1 from=$&t0 to=$&t1
  meas tran f2 max fwd2 from=$&t0 to=$&t1
  meas tran f3 max fwd3 from=$&t0 to=$&t1
  meas tran f4 max fwd4 from=$&t0 to=$&t1
  let ma1 = c1*1000
  let ma2 = c2*1000
  let ma3 = c3*1000
  let ma4 = c4*1000
  let mv1 = w1*1000
  let mv2 = w2*1000
  let mv3 = w3*1000
  let mv4 = w4*1000
  let fb = f1
  if f2 > fb
    let fb = f2
  end
  if f3 > fb
    let fb = f3
  end
  if f4 > fb
    let fb = f4
  end
  let fbmv = fb*1000
  echo "off_current_ma = $&ma1"
  echo "off_current_ma = $&ma2"
  echo "off_current_ma = $&ma3"
  echo "off_current_ma = $&ma4"
  echo "nwell_error_mv = $&mv1"
  echo "nwell_error_mv = $&mv2"
  echo "nwell_error_mv = $&mv3"
  echo "nwell_error_mv = $&mv4"
  echo "forward_bias_mv = $&fbmv"
  let run = run + 1
end
.endc
.end
