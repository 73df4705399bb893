* ortdss power stage mixed rail tolerance testbench

.include $ROOT/benches/stage.inc

* Decoder codes
* Band 1 from the start, band 2 from 100 ns
VSEL1 SEL1_SRC 0 0
VSEL2 SEL2_SRC 0 pwl(0n 0 100n 0 100.05n {vdd})
VSEL3 SEL3_SRC 0 pwl(0n {vdd} 100n {vdd} 100.05n 0)
VSEL4 SEL4_SRC 0 0
VABOVE2 ABOVE2_SRC 0 0
VABOVE3 ABOVE3_SRC 0 pwl(0n 0 100n 0 100.05n {vdd})
VABOVE4 ABOVE4_SRC 0 {vdd}

.save v(VR2) v(VR3) v(VR4) i(vam3) i(vam4)
.save @n.xpower.xbs3.xmc.nsg13_hv_pmos[ids] @n.xpower.xbs3.xmd.nsg13_hv_pmos[ids]
.save @n.xpower.xbs4.xmc.nsg13_hv_pmos[ids] @n.xpower.xbs4.xmd.nsg13_hv_pmos[ids]

.control
set num_threads=1
* Take each operating point from the step bench's 2 us supply ramp, because Newton does not
* always converge from scratch with the ties of an off switch in their window.
optran 0 0 0 1n 2u 20n

* Hold band 1 with VR3 at -3% and VR4 at +3%
* Nothing moves in this hold, so the step is left to the truncation error.
echo "band 1 held with VR3 at -3% and VR4 at +3%"
alter VSRC3 = 1.94
alter VSRC4 = 1.751
set nostepsizelimit
tran 0.1n 95n

* Print the start state of the hold
.include $ROOT/benches/stage_start.inc

* Read the ties of switch 4 and the VR4 pin late in the hold
let ic4 = @n.xpower.xbs4.xmc.nsg13_hv_pmos[ids] * 1000
let id4 = @n.xpower.xbs4.xmd.nsg13_hv_pmos[ids] * 1000
let back4 = -i(vam4) * 1000
meas tran ic4avg avg ic4 from=60n to=95n
meas tran id4avg avg id4 from=60n to=95n
meas tran back4max max back4 from=60n to=95n
meas tran hold3 find v(VR3) at=60n
meas tran hold4 find v(VR4) at=60n
echo "mixed_hold1_vr3_v = $&hold3"
echo "mixed_hold1_vr4_v = $&hold4"
echo "mixed_tie_mc4_ma = $&ic4avg"
echo "mixed_tie_md4_ma = $&id4avg"
echo "reverse_current_ma = $&back4max"

* Hold band 2 with VR2 at -3% and VR3 at +3%
* Only the up-step, from 99 to 125 ns, keeps the 0.1 ns step cap. ngspice reads
* nostepsizelimit again at each resume.
echo "band 2 held with VR2 at -3% and VR3 at +3%"
alter VSRC2 = 2.328
alter VSRC3 = 2.06
stop when time = 99n
stop when time = 125n
tran 0.1n 195n
unset nostepsizelimit
resume
set nostepsizelimit
resume

* Print the start state of the hold
.include $ROOT/benches/stage_start.inc

* Read the ties of switch 3 and the VR3 pin late in the hold
let ic3 = @n.xpower.xbs3.xmc.nsg13_hv_pmos[ids] * 1000
let id3 = @n.xpower.xbs3.xmd.nsg13_hv_pmos[ids] * 1000
let back3 = -i(vam3) * 1000
meas tran ic3avg avg ic3 from=160n to=195n
meas tran id3avg avg id3 from=160n to=195n
meas tran back3max max back3 from=160n to=195n
meas tran hold2 find v(VR2) at=160n
meas tran hold3b find v(VR3) at=160n
echo "mixed_hold2_vr2_v = $&hold2"
echo "mixed_hold2_vr3_v = $&hold3b"
echo "mixed_tie_mc3_ma = $&ic3avg"
echo "mixed_tie_md3_ma = $&id3avg"
echo "reverse_current_ma = $&back3max"
.endc

.end
