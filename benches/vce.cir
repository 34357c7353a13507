Naglad vce bench
.include circuits/naglad_top.sp
.include benches/naglad_fixture.inc
.param guess_code={run_code}
.include benches/naglad_nodeset.inc
.param run_code=0 run_boost=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={run_code} boost={run_boost} level={vddd}

isig 0 src dc 0 sin(0 82.5u 5e6)
xsrc src iin 0 naglad_norton
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 naglad_top
vmeas load iout 0
xload vdd load naglad_load

.control
* DC at codes 0 and 15
op
write vce_code0.raw all
alterparam run_code=15
reset
op
write vce_code15.raw all

* code 8, boost 3, 5 MHz at m = 0.5
alterparam run_code=8
alterparam run_boost=3
reset
tran 0.25n 0.8u 0.4u 0.25n
write vce_code8_tone.raw all
.endc
.end
