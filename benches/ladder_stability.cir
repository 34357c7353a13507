Naglad ladder stability bench
.include circuits/naglad_top.sp
* One ladder capacitor, C1 to C7 (cnode), moved by cfrac of its value
* (-0.2 for 80 %, +0.2 for 120 %) with an ideal capacitor in parallel,
* then the step bench's 80 uA step at code 8. A capacitor value off its
* design moves the ladder's poles; the run shows whether any moves into
* a sustained oscillation.
.param code=8 boost=0 vdd_start={vdd} ramp_time=1n
.param cnode=1 cfrac=0.2
.include benches/naglad_bench.inc

* cap_cmim: 1.5 fF/um2 of area and 40 aF/um of edge (kit model, typical)
.param cu_area=1.5e-15 cu_edge=40e-18
.param c1={cu_area*56.5*56.5 + cu_edge*4*56.5}
.param c2={cu_area*87.6*87.6 + cu_edge*4*87.6}
.param c3={cu_area*101*101 + cu_edge*4*101}
.param c4={cu_area*107.4*107.4 + cu_edge*4*107.4}
.param c5={cu_area*115.7*115.7 + cu_edge*4*115.7}
.param c6={cu_area*127.9*127.9 + cu_edge*4*127.9}
.param c7={16*(cu_area*46.55*46.55 + cu_edge*4*46.55)}
cd1 xdut.xcore.x1 0 {cnode == 1 ? cfrac*c1 : 1e-18}
cd2 xdut.xcore.xlad.x2 0 {cnode == 2 ? cfrac*c2 : 1e-18}
cd3 xdut.xcore.xlad.x3 0 {cnode == 3 ? cfrac*c3 : 1e-18}
cd4 xdut.xcore.xlad.x4 0 {cnode == 4 ? cfrac*c4 : 1e-18}
cd5 xdut.xcore.xlad.x5 0 {cnode == 5 ? cfrac*c5 : 1e-18}
cd6 xdut.xcore.xlad.x6 0 {cnode == 6 ? cfrac*c6 : 1e-18}
cd7 xdut.xcore.x7 0 {cnode == 7 ? cfrac*c7 : 1e-18}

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
