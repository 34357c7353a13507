Naglad headroom bench
* Operating point of the whole filter with every MOS's VDS against its
* saturation voltage, every HBT's junction voltages and every current source
* unit's current; one extra unit on each source line, its output far from
* its rail, gives that line's current at full headroom. The table in the
* design notes is written from two runs of this deck by naglad.headroom.
.include circuits/naglad_top.sp
.save all
.include benches/headroom_saves.inc
* no row names this bench: code 15, where every source carries the most
.param code=15 boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

* full-headroom probes: psrc outputs 2 V under vdd, nsrc outputs at 1.5 V
xhpu hpu xdut.xcore.vpu vdd naglad_psrc
vhpu hpu 0 {vdd-2}
xhpf hpf xdut.xcore.vpf vdd naglad_psrc
vhpf hpf 0 {vdd-2}
xhpk hpk xdut.xcore.vpk vdd naglad_psrc
vhpk hpk 0 {vdd-2}
xhnu hnu xdut.xcore.vnu 0 naglad_nsrc
vhnu hnu 0 1.5
xhnf hnf xdut.xcore.vnf 0 naglad_nsrc
vhnf hnf 0 1.5
xhnr hnr xdut.xcore.vnr 0 naglad_nsrc
vhnr hnr 0 1.5

.control
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
write headroom.raw
.endc
.end
