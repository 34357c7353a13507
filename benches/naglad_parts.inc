* Naglad bench parts

* Code pins at vddd levels through 1 kohm
.subckt naglad_codes fc0 fc1 fc2 fc3 b0 b1 vss params: code=8 boost=0 level=1.2
v0 d0 vss {level*(code - 2*floor(code/2))}
v1 d1 vss {level*(floor(code/2) - 2*floor(code/4))}
v2 d2 vss {level*(floor(code/4) - 2*floor(code/8))}
v3 d3 vss {level*floor(code/8)}
v4 d4 vss {level*(boost - 2*floor(boost/2))}
v5 d5 vss {level*floor(boost/2)}
r0 d0 fc0 1k
r1 d1 fc1 1k
r2 d2 fc2 1k
r3 d3 fc3 1k
r4 d4 b0 1k
r5 d5 b1 1k
.ends naglad_codes

* Transimpedance stage as a Norton source, AC coupled
.subckt naglad_norton src iin vss
rs src vss 20k noisy=0
cs src vss 0.3p
cc src iin 100n
.ends naglad_norton

* ADC input as the load, 2 kohm to vdd and 0.5 pF
.subckt naglad_load vdd iout
rl vdd iout 2k noisy=0
cl iout 0 0.5p
.ends naglad_load
