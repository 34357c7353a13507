Naglad power bench
.include circuits/naglad_top.sp
.include benches/naglad_fixture.inc
.param guess_code={code}
.include benches/naglad_nodeset.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost=3 level={vddd}

* 5 MHz tone at 82.5 uA peak
isig 0 src dc 0 sin(0 82.5u 5e6)
xsrc src iin 0 naglad_norton
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 naglad_top
vmeas load iout 0
xload vdd load naglad_load

* The load current is counted too, since it also comes from vdd.
.control
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 0.25n 1.2u 0 0.25n
let supply = -(i(vdd)*v(vdd) + i(vddd)*v(vddd))
meas tran average avg supply from=0.4u to=1.2u
let power_mw = 1e3*average
echo "power_mw = $&power_mw"
.endc
.end
