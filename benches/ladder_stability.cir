Naglad ladder stability bench
.include circuits/naglad_top.sp
* One ladder capacitor, C1 to C7 (cnode), moved by cfrac of its value
* (-0.2 for 80 %, +0.2 for 120 %) with an ideal capacitor in parallel,
* then the step bench's 80 uA step at code 8. A capacitor value off its
* design moves the ladder's poles; the run shows whether any moves into
* a sustained oscillation.
.param code=8 boost=0 vdd_start={vdd} ramp_time=1n
.param cnode=1 cfrac=0.2
.param chosen={cnode} moved={cfrac}
.include benches/naglad_bench.inc

* One parallel capacitor on each state node, zero but on the chosen one. Its
* value is set after the operating point from the capacitance it sits beside,
* read from the circuit, so the deck holds no copy of the ladder's sizes.
.csparam f1={chosen == 1 ? moved : 0}
.csparam f2={chosen == 2 ? moved : 0}
.csparam f3={chosen == 3 ? moved : 0}
.csparam f4={chosen == 4 ? moved : 0}
.csparam f5={chosen == 5 ? moved : 0}
.csparam f6={chosen == 6 ? moved : 0}
.csparam f7={chosen == 7 ? moved : 0}
cd1 xdut.xcore.x1 0 0
cd2 xdut.xcore.xlad.x2 0 0
cd3 xdut.xcore.xlad.x3 0 0
cd4 xdut.xcore.xlad.x4 0 0
cd5 xdut.xcore.xlad.x5 0 0
cd6 xdut.xcore.xlad.x6 0 0
cd7 xdut.xcore.x7 0 0

* 80 uA step, a quarter of I_in0, 1 ns edge
isig 0 src dc 0 pwl(0 0 40n 0 41n 80u)

* The window runs to 1 us: a sustained oscillation shows as a late
* peak-to-peak ripple that does not fall between the two late windows.
.control
save i(vmeas) i(vpin0) i(vpref)
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
* C1 to C6 are one cap_cmim each in the C cells; C7 is sixteen in naglad_out
let c7 = 0
let c7 = c7 + @c.xdut.xcore.xout.xc7a.c1[capacitance] + @c.xdut.xcore.xout.xc7b.c1[capacitance] + @c.xdut.xcore.xout.xc7c.c1[capacitance] + @c.xdut.xcore.xout.xc7d.c1[capacitance]
let c7 = c7 + @c.xdut.xcore.xout.xc7e.c1[capacitance] + @c.xdut.xcore.xout.xc7f.c1[capacitance] + @c.xdut.xcore.xout.xc7g.c1[capacitance] + @c.xdut.xcore.xout.xc7h.c1[capacitance]
let c7 = c7 + @c.xdut.xcore.xout.xc7i.c1[capacitance] + @c.xdut.xcore.xout.xc7j.c1[capacitance] + @c.xdut.xcore.xout.xc7k.c1[capacitance] + @c.xdut.xcore.xout.xc7l.c1[capacitance]
let c7 = c7 + @c.xdut.xcore.xout.xc7m.c1[capacitance] + @c.xdut.xcore.xout.xc7n.c1[capacitance] + @c.xdut.xcore.xout.xc7o.c1[capacitance] + @c.xdut.xcore.xout.xc7p.c1[capacitance]
alter @cd1[capacitance] = f1*@c.xdut.xcore.xlad.xn1.xc.c1[capacitance]
alter @cd2[capacitance] = f2*@c.xdut.xcore.xlad.xn2.xc.c1[capacitance]
alter @cd3[capacitance] = f3*@c.xdut.xcore.xlad.xn3.xc.c1[capacitance]
alter @cd4[capacitance] = f4*@c.xdut.xcore.xlad.xn4.xc.c1[capacitance]
alter @cd5[capacitance] = f5*@c.xdut.xcore.xlad.xn5.xc.c1[capacitance]
alter @cd6[capacitance] = f6*@c.xdut.xcore.xlad.xn6.xc.c1[capacitance]
alter @cd7[capacitance] = f7*c7
let added_pf = 1e12*(@cd1[capacitance] + @cd2[capacitance] + @cd3[capacitance] + @cd4[capacitance] + @cd5[capacitance] + @cd6[capacitance] + @cd7[capacitance])
echo "added_pf = $&added_pf"
tran 0.1n 1u
let iout = i(vmeas)
meas tran before avg iout from=30n to=40n
meas tran after avg iout from=800n to=1u
meas tran peak max iout from=40n to=1u
meas tran mid_hi max iout from=400n to=600n
meas tran mid_lo min iout from=400n to=600n
meas tran late_hi max iout from=800n to=1u
meas tran late_lo min iout from=800n to=1u
let overshoot_pct = 100*(peak - after)/(after - before)
let step_ua = 1e6*(after - before)
let ripple_mid_pct = 100*(mid_hi - mid_lo)/(after - before)
let ripple_late_pct = 100*(late_hi - late_lo)/(after - before)
echo "step_ua = $&step_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "ripple_mid_pct = $&ripple_mid_pct"
echo "ripple_late_pct = $&ripple_late_pct"
write ladder_stability.raw iout
.endc
.end
