* Naglad bias chain DC law and start-up
.include ../circuits/naglad_psrc.sp
.include ../circuits/naglad_nsrc.sp
.include ../circuits/naglad_ref.sp
.include ../circuits/naglad_dac.sp
.include ../circuits/naglad_bias.sp
.option method=gear reltol=1e-4

* supplies
* vdd ramps in 100 us for the start-up run. The loads draw from vddl, so vdd carries the bias chain alone.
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
xref vdd 0 idac ifix ilvl refloop refloop naglad_ref
vmref idac iin 0
xdac vdd 0 vddd fc0 fc1 fc2 fc3 b0 b1 iin vpu vpk naglad_dac
xbias vdd 0 vpu vpk ifix ilvl vnu vpf vnf r0 vcr vcg vset naglad_bias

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
save vmpu#branch vmnu#branch vmpf#branch vmnf#branch vmpk#branch vmref#branch vdd#branch r0 vcr
set errmax = 0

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
  let rpu = vmpu#branch / law
  let rnu = -vmnu#branch / law
  let rpf = vmpf#branch / 41.25e-6
  let rnf = -vmnf#branch / 41.25e-6
  let err = 100 * max(max(abs(rpu - 1), abs(rnu - 1)), max(abs(rpf - 1), abs(rnf - 1)))
  if err > $errmax
    set errmax = "$&err"
  end
  let ipu = 1e6 * vmpu#branch
  let inu = -1e6 * vmnu#branch
  let ipf = 1e6 * vmpf#branch
  let inf = -1e6 * vmnf#branch
  echo "code $&code  vpu $&ipu uA ($&rpu)  vnu $&inu uA ($&rnu)  vpf $&ipf uA ($&rpf)  vnf $&inf uA ($&rnf)"
  let code = code + 1
end

* sweep boost codes at cutoff code 8
echo "bias_dc: boost codes 0 to 3, code 8"
alter vfc0 dc = 0
alter vfc1 dc = 0
alter vfc2 dc = 0
alter vfc3 dc = 1.2
* The counter is kept in the const plot because every op opens a new plot.
setplot const
let boost = 0
while boost < 4
  let kbit0 = 1.2 * (boost - 2 * floor(boost / 2))
  let kbit1 = 1.2 * floor(boost / 2)
  alter vb0 dc = $&kbit0
  alter vb1 dc = $&kbit1
  op
  let ipk = 1e6 * vmpk#branch
  let ipu = 1e6 * vmpu#branch
  let idd = -1e6 * vdd#branch
  let vr0 = r0
  let vvcr = vcr
  if boost > 0
    let rpk = vmpk#branch / (boost / 3 * 67.7e-6 / 4)
    let err = 100 * abs(rpk - 1)
    if err > $errmax
      set errmax = "$&err"
    end
    echo "boost $&boost  vpk $&ipk uA ($&rpk)  vpu $&ipu uA  r0 $&vr0 V  vcr $&vvcr V  idd $&idd uA"
  else
    echo "boost $&boost  vpk $&ipk uA  vpu $&ipu uA  r0 $&vr0 V  vcr $&vvcr V  idd $&idd uA"
  end
  let boost = boost + 1
end

* figures at code 8, boost 3
echo "law_err_max_pct = $errmax"
echo "idd_ua = $&idd"
echo "r0_v = $&vr0"
echo "vcr_v = $&vvcr"
let iptat_op = vmref#branch
set iptat_dc = "$&iptat_op"

* start-up from zero with the 100 us vdd ramp
echo "bias_dc: start-up transient, vdd 0 to 3.3 V in 100 us"
* The 0.1 us step limit avoids a timestep stall in the HBT self-heating model near 0.7 V of supply.
tran 0.5u 300u 0 0.1u
meas tran iptat_200 find vmref#branch at=200u
meas tran iptat_300 find vmref#branch at=300u
let iptat_ua = 1e6 * iptat_300
let ptat_ratio = iptat_300 / $iptat_dc
echo "iptat_ua = $&iptat_ua"
echo "ptat_ratio = $&ptat_ratio"
.endc
.end
