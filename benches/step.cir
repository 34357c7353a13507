Naglad step bench
.include circuits/naglad_top.sp
.include benches/naglad_fixture.inc
.param guess_code={code}
.include benches/naglad_nodeset.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost=0 level={vddd}

* 40 uA step, a quarter of the input bias, 1 ns edge
isig 0 src dc 0 pwl(0 0 40n 0 41n 40u)
xsrc src iin 0 naglad_norton
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 naglad_top
vmeas load iout 0
xload vdd load naglad_load

.control
save i(vmeas)
tran 0.1n 160n
let iout = i(vmeas)
meas tran before avg iout from=30n to=40n
meas tran after avg iout from=140n to=160n
meas tran peak max iout from=40n to=160n
let overshoot_pct = 100*(peak - after)/(after - before)
let step_ua = 1e6*(after - before)
echo "step_ua = $&step_ua"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
