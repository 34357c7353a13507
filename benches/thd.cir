Naglad thd bench
.include circuits/naglad_top.sp
.include benches/naglad_fixture.inc
.param guess_code={code}
.include benches/naglad_nodeset.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost=0 level={vddd}

isig 0 src dc 0 sin(0 1u 5e6)
xsrc src iin 0 naglad_norton
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 naglad_top
vmeas load iout 0
xload vdd load naglad_load

* I_in0 probe: one more unit on the fixed line, a quarter of I_in0
xprobe probe xdut.vpf vdd naglad_psrc
vprobe probe 0 1.6

.control
save i(vmeas) i(vprobe)
op
let in0 = 4*i(vprobe)
let amp = 0.5*in0
let in0_ua = 1e6*in0
echo "in0_ua = $&in0_ua"
alter @isig[sin] = [ 0 $&amp 5e6 ]
tran 0.25n 1.2u 0 0.25n
let iout = i(vmeas)
write thd.raw iout
.endc
.end
