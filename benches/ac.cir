Naglad ac bench
.include circuits/naglad_top.sp
.include benches/naglad_fixture.inc
.param guess_code={code}
.include benches/naglad_nodeset.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost=0 level={vddd}

isig 0 src dc 0 ac 1
xsrc src iin 0 naglad_norton
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 naglad_top
vmeas load iout 0
xload vdd load naglad_load

.control
save i(vmeas)
ac dec 40 1e6 1e9
let h = i(vmeas)
write ac.raw h
.endc
.end
