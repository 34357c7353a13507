* Naglad bias chain DC law and start-up
.include ../circuits/naglad_units.sp
.include ../circuits/naglad_ref.sp
.include ../circuits/naglad_dac.sp
.include ../circuits/naglad_bias.sp
.option method=gear reltol=1e-4

* supplies, vdd ramps in 100 us for the start-up run
vdd vdd 0 dc 3.3 pwl(0 0 100u 3.3)
vddd vddd 0 1.2
vddl vddl 0 3.3

* code inputs
vfc0 fc0 0 0
vfc1 fc1 0 0
vfc2 fc2 0 0
vfc3 fc3 0 1.2
vb0 b0 0 0
vb1 b1 0 0

* bias chain
xref vdd 0 idac ifix ilvl naglad_ref
vmref idac iin 0
xdac vdd 0 vddd fc0 fc1 fc2 fc3 b0 b1 iin iu ik naglad_dac
xbias vdd 0 iu ik ifix ilvl vpu vnu vpf vnf vpk r0 vcr naglad_bias

* vpu load, 40 units
vmpu opu1 0 2.0
vlpu opu 0 2.0
xlpu1 opu1 vpu vddl naglad_psrc
xlpu2 opu vpu vddl naglad_psrc
xlpu3 opu vpu vddl naglad_psrc
xlpu4 opu vpu vddl naglad_psrc
xlpu5 opu vpu vddl naglad_psrc
xlpu6 opu vpu vddl naglad_psrc
xlpu7 opu vpu vddl naglad_psrc
xlpu8 opu vpu vddl naglad_psrc
xlpu9 opu vpu vddl naglad_psrc
xlpu10 opu vpu vddl naglad_psrc
xlpu11 opu vpu vddl naglad_psrc
xlpu12 opu vpu vddl naglad_psrc
xlpu13 opu vpu vddl naglad_psrc
xlpu14 opu vpu vddl naglad_psrc
xlpu15 opu vpu vddl naglad_psrc
xlpu16 opu vpu vddl naglad_psrc
xlpu17 opu vpu vddl naglad_psrc
xlpu18 opu vpu vddl naglad_psrc
xlpu19 opu vpu vddl naglad_psrc
xlpu20 opu vpu vddl naglad_psrc
xlpu21 opu vpu vddl naglad_psrc
xlpu22 opu vpu vddl naglad_psrc
xlpu23 opu vpu vddl naglad_psrc
xlpu24 opu vpu vddl naglad_psrc
xlpu25 opu vpu vddl naglad_psrc
xlpu26 opu vpu vddl naglad_psrc
xlpu27 opu vpu vddl naglad_psrc
xlpu28 opu vpu vddl naglad_psrc
xlpu29 opu vpu vddl naglad_psrc
xlpu30 opu vpu vddl naglad_psrc
xlpu31 opu vpu vddl naglad_psrc
xlpu32 opu vpu vddl naglad_psrc
xlpu33 opu vpu vddl naglad_psrc
xlpu34 opu vpu vddl naglad_psrc
xlpu35 opu vpu vddl naglad_psrc
xlpu36 opu vpu vddl naglad_psrc
xlpu37 opu vpu vddl naglad_psrc
xlpu38 opu vpu vddl naglad_psrc
xlpu39 opu vpu vddl naglad_psrc
xlpu40 opu vpu vddl naglad_psrc

* vnu load, 20 units
vmnu onu1 0 1.2
vlnu onu 0 1.2
xlnu1 onu1 vnu 0 naglad_nsrc
xlnu2 onu vnu 0 naglad_nsrc
xlnu3 onu vnu 0 naglad_nsrc
xlnu4 onu vnu 0 naglad_nsrc
xlnu5 onu vnu 0 naglad_nsrc
xlnu6 onu vnu 0 naglad_nsrc
xlnu7 onu vnu 0 naglad_nsrc
xlnu8 onu vnu 0 naglad_nsrc
xlnu9 onu vnu 0 naglad_nsrc
xlnu10 onu vnu 0 naglad_nsrc
xlnu11 onu vnu 0 naglad_nsrc
xlnu12 onu vnu 0 naglad_nsrc
xlnu13 onu vnu 0 naglad_nsrc
xlnu14 onu vnu 0 naglad_nsrc
xlnu15 onu vnu 0 naglad_nsrc
xlnu16 onu vnu 0 naglad_nsrc
xlnu17 onu vnu 0 naglad_nsrc
xlnu18 onu vnu 0 naglad_nsrc
xlnu19 onu vnu 0 naglad_nsrc
xlnu20 onu vnu 0 naglad_nsrc

* vpf load, 12 units
vmpf opf1 0 2.0
vlpf opf 0 2.0
xlpf1 opf1 vpf vddl naglad_psrc
xlpf2 opf vpf vddl naglad_psrc
xlpf3 opf vpf vddl naglad_psrc
xlpf4 opf vpf vddl naglad_psrc
xlpf5 opf vpf vddl naglad_psrc
xlpf6 opf vpf vddl naglad_psrc
xlpf7 opf vpf vddl naglad_psrc
xlpf8 opf vpf vddl naglad_psrc
xlpf9 opf vpf vddl naglad_psrc
xlpf10 opf vpf vddl naglad_psrc
xlpf11 opf vpf vddl naglad_psrc
xlpf12 opf vpf vddl naglad_psrc

* vnf load, 8 units
vmnf onf1 0 1.2
vlnf onf 0 1.2
xlnf1 onf1 vnf 0 naglad_nsrc
xlnf2 onf vnf 0 naglad_nsrc
xlnf3 onf vnf 0 naglad_nsrc
xlnf4 onf vnf 0 naglad_nsrc
xlnf5 onf vnf 0 naglad_nsrc
xlnf6 onf vnf 0 naglad_nsrc
xlnf7 onf vnf 0 naglad_nsrc
xlnf8 onf vnf 0 naglad_nsrc

* vpk load, 8 units
vmpk opk1 0 2.0
vlpk opk 0 2.0
xlpk1 opk1 vpk vddl naglad_psrc
xlpk2 opk vpk vddl naglad_psrc
xlpk3 opk vpk vddl naglad_psrc
xlpk4 opk vpk vddl naglad_psrc
xlpk5 opk vpk vddl naglad_psrc
xlpk6 opk vpk vddl naglad_psrc
xlpk7 opk vpk vddl naglad_psrc
xlpk8 opk vpk vddl naglad_psrc

.control
save i(vmpu) i(vmnu) i(vmpf) i(vmnf) i(vmpk) i(vmref) i(vdd) v(r0) v(vcr)
let errmax = 0

* sweep cutoff codes at boost 0
echo "bias_dc: cutoff codes 0 to 15, boost 0"
let code = 0
while code < 16
  let bit0 = 1.2 * (code - 2 * floor(code / 2))
  let bit1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = 1.2 * floor(code / 8)
  alter vfc0 dc = $&bit0
  alter vfc1 dc = $&bit1
  alter vfc2 dc = $&bit2
  alter vfc3 dc = $&bit3
  op
  let law = 15.7e-6 * (2.5 + code) / 4
  let ipu = op#branch.i(vmpu)
  let inu = -op#branch.i(vmnu)
  let rpu = ipu / law
  let rnu = inu / law
  let epu = 100 * abs(rpu - 1)
  let enu = 100 * abs(rnu - 1)
  if epu > errmax
    let errmax = epu
  end
  if enu > errmax
    let errmax = enu
  end
  let ipu_ua = ipu * 1e6
  let inu_ua = inu * 1e6
  echo "code $&code  vpu unit $&ipu_ua uA ratio $&rpu  vnu unit $&inu_ua uA ratio $&rnu"
  destroy op
  let code = code + 1
end

