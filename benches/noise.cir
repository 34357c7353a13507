Naglad noise bench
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

* I_in0 probe: one more unit on the fixed line, a quarter of I_in0
xprobe probe xdut.vpf vdd naglad_psrc
vprobe probe 0 1.6

* The source and load resistors are noiseless, so only the filter's own
* noise is integrated at the load.
.control
op
let amp = 2*i(vprobe)
let in0_ua = 2e6*amp
echo "in0_ua = $&in0_ua"
echo "$&amp" > amplitude.txt

ac dec 40 1e6 1e9
let h = v(load)
write noise_ac.raw h
let mag = db(h)
meas ac ref find mag at=1e6
let target = ref - 3.0103
meas ac fcut when mag=target fall=1

noise v(load) isig dec 40 1e4 $&fcut 1
setplot noise1
write noise_spectrum.raw onoise_spectrum
setplot noise2
write noise_total.raw all
.endc
.end
