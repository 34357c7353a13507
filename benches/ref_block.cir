Naglad reference block testbench

* corner, tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 27
.param vsup=3.3

.include ../circuits/naglad_psrc.sp
.include ../circuits/naglad_nsrc.sp
.include ../circuits/naglad_dac.sp
.include ../circuits/naglad_bias.sp
.include ../circuits/naglad_ref.sp

* supply, ramped from 0 V in the start-up runs
vdd vdd 0 dc {vsup} pwl(0 0 100u {vsup})

* reference, loop joined through the break sources
xref vdd 0 idac ifix ilvl ref_sense ref_drive naglad_ref
vbrk ref_sense ref_drive dc 0 ac 0
ibrk 0 ref_drive dc 0 ac 0

* DAC input, eight unit sinks diode-connected as in naglad_dac
vmdac idac iin 0
xd1 iin iin 0 naglad_dac_sink
xd2 iin iin 0 naglad_dac_sink
xd3 iin iin 0 naglad_dac_sink
xd4 iin iin 0 naglad_dac_sink
xd5 iin iin 0 naglad_dac_sink
xd6 iin iin 0 naglad_dac_sink
xd7 iin iin 0 naglad_dac_sink
xd8 iin iin 0 naglad_dac_sink
xcn iin 0 cap_cmim w=40u l=40u

* fixed-current input of naglad_bias
vmfix ifix nfix 0
xf1 nfix nfix 0 naglad_bias_sink
xf2 nfix nfix 0 naglad_bias_sink
xf3 nfix nfix 0 naglad_bias_sink
xf4 nfix nfix 0 naglad_bias_sink
xf5 nfix nfix 0 naglad_bias_sink
xf6 nfix nfix 0 naglad_bias_sink
xf7 nfix nfix 0 naglad_bias_sink
xf8 nfix nfix 0 naglad_bias_sink
xcfx nfix 0 cap_cmim w=40u l=40u

* r0 level replica of naglad_bias
vmlvl ilvl nlvl 0
xrep nlvl nlvl sr 0 sg13_hv_nmos w=9.7u l=2u as=5.3p ad=5.3p ps=20.4u pd=20.4u
xr1 vbe sr 0 rppd w=0.5u l=60u
xqa vbe vbe 0 0 npn13G2 Nx=1

* Pull the core gate line to vdd for the release run, off otherwise.
* The device reaches the line by its flattened name.
xfo xref.vp fctl vdd vdd sg13_hv_pmos w=10u l=0.5u as=5.5p ad=5.5p ps=21u pd=21u
vfo fctl 0 dc {vsup} pwl(0 {vsup} 1 {vsup})

* idac current as a voltage for .noise
hno nno 0 vmdac 1

* lone resistors for the noise check
xrtp nrtp 0 0 rppd w=0.5u l=19u
xrth nrth 0 0 rhigh w=0.5u l=3000u

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set wr_singlescale
let vsup = @vdd[dc]
let q = 1.602e-19

* operating point, default
echo "ref_block: operating point"
op
let iref = i(vmdac)
let ifx = i(vmfix)
let ilv = i(vmlvl)
let pwr = -i(vdd) * vsup
let dvbe = v(xref.b) - v(xref.e8)
let vcea = v(xref.a)
let vce8 = v(xref.e8)
let vcer = v(xref.ra)
let vceb = v(xref.cb) - v(xref.eb)
let vceq = v(vbe)
echo "idac_ua = $&iref"
* Flag a dead circuit, for example after the transient fallback.
if iref < 8u | iref > 30u
  echo "FAIL: idac out of range"
end
print v(vdd) iref ifx ilv pwr dvbe
print v(xref.vp) v(xref.vpo) v(xref.vc) v(xref.det) v(xref.su) v(ref_drive) v(xref.a) v(xref.b) v(xref.tail)
let vcec = v(xref.cc)
print vcea vce8 vcer vceb vcec vceq v(iin) v(nfix) v(nlvl) v(xref.byp) v(xref.pm)
set idac_op = "$&iref"
let pmw = 1e3 * pwr
echo "power_mw = $&pmw"
rusage time

* output noise of idac
echo "ref_block: noise"
noise v(nno) ibrk dec 10 1 10meg
setplot noise1
let nsp = onoise_spectrum
let k = 0
while k < length(frequency)
  let f = frequency[k]
  if f > 0.99e4 & f < 1.01e4
    let n10k = nsp[k]
  end
  if f > 0.99e5 & f < 1.01e5
    let n100k = nsp[k]
  end
  if f > 0.99e6 & f < 1.01e6
    let n1m = nsp[k]
  end
  let k = k + 1
end
let shot = sqrt(2 * q * $idac_op)
* Sum the band from 1 kHz through the 160 kHz pole of the bias lines.
let acc = 0
let k = 1
while k < length(frequency)
  let f = frequency[k]
  if f > 1.01e3
    let df = frequency[k] - frequency[k - 1]
    let p1 = nsp[k]^2 / (1 + (f / 160e3)^2)
    let p0 = nsp[k - 1]^2 / (1 + (frequency[k - 1] / 160e3)^2)
    let acc = acc + 0.5 * (p0 + p1) * df
  end
  let k = k + 1
end
let nlines = acc / $idac_op^2 * 330e-6^2 / (2 * q * 329.7e-6 * 88e6)
echo "ref_noise_lines = $&nlines of 2qIo at fc(8), through the 160 kHz bias-line pole"
echo "idac noise A/rtHz: 10 kHz $&n10k, 100 kHz $&n100k, 1 MHz $&n1m, shot of idac $&shot"
write /tmp/w/ref/noise.raw onoise_spectrum
noise v(nno) ibrk dec 20 1k 88meg
setplot noise2
* Carried to I_out0 at unity and compared with 2qIo over fc(8).
let nref = (onoise_total / $idac_op)^2 * 330e-6^2 / (2 * q * 329.7e-6 * 88e6)
echo "idac noise 1 kHz to 88 MHz: $&onoise_total A rms, $&nref of 2qIo at fc(8)"

* loop gain by double injection at the break
echo "ref_block: loop gain"
alter @vbrk[acmag] = 1
ac dec 20 10 1g
set pv = $curplot
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 20 10 1g
alter @ibrk[acmag] = 0
let vv = v({$pv}.ref_drive)
let iv = {$pv}.vbrk#branch
let vi = v(ref_drive)
let ii = i(vbrk)
let gloop = iv * vi - (1 + ii) * vv
let tloop = gloop / (1 - gloop)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac fx when tdb = 0
meas ac phx find tph when tdb = 0
meas ac t0db find tdb at = 10
let pm = 180 + phx
echo "ref_pm_deg = $&pm at $&fx Hz, dc loop gain $&t0db dB"
write /tmp/w/ref/loop.raw tdb tph

* output line filter corner
alter @ibrk[acmag] = 1
ac dec 20 10 100k
alter @ibrk[acmag] = 0
let hf = db(v(xref.vpo) / v(xref.vp))
meas ac ffilt when hf = -3
echo "filter_corner_hz = $&ffilt"

* poly resistor noise check
noise v(nrtp) ibrk lin 2 1000 1001
set nrppd = "$&onoise_total"
noise v(nrth) ibrk lin 2 1000 1001
echo "open-circuit noise V/rtHz: rppd 19u $nrppd, rhigh 3000u $&onoise_total"

* start-up, 100 us ramp
echo "ref_block: start-up, 100 us ramp"
tran 0.1u 2.1m 0 0.1u
meas tran i_end find i(vmdac) at = 100u
meas tran i_200 find i(vmdac) at = 200u
meas tran i_set find i(vmdac) at = 2m
let r_end = i_end / i_set
let r_op = i_end / $idac_op
let r_200 = i_200 / i_set
meas tran t_rel when v(xref.byp) = 1 fall = 1
let t_rel_us = 1e6 * t_rel
echo "ptat_ratio = $&r_end (end of ramp over 2 ms), $&r_op over the operating point, $&r_200 at 200 us"
echo "bypass released at $&t_rel_us us"
write /tmp/w/ref/ramp100u.raw i(vmdac) v(xref.det) v(xref.su) v(xref.vp) v(xref.vpo) v(vdd) v(xref.byp) v(xref.ra) v(xref.pm)

* start-up, 10 ms ramp
echo "ref_block: start-up, 10 ms ramp"
alter @vdd[pwl] = [ 0 0 10m $&vsup ]
tran 1u 11m 0 1u
meas tran i_end find i(vmdac) at = 10m
meas tran i_1m find i(vmdac) at = 11m
let r_end = i_end / $idac_op
let r_1m = i_1m / $idac_op
meas tran t_rel when v(xref.byp) = 1 fall = 1
let t_rel_us = 1e6 * t_rel
echo "slow_ramp_ratio = $&r_1m (1 ms after the ramp), $&r_end at its end, bypass released at $&t_rel_us us"
write /tmp/w/ref/ramp10m.raw i(vmdac) v(xref.det) v(xref.su) v(xref.vp) v(xref.vpo) v(vdd) v(xref.byp)

* release from zero current at constant supply
* The core runs at first, is held off from 10 us to 210 us, and is then released.
echo "ref_block: release from zero current"
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vfo[pwl] = [ 0 $&vsup 10u $&vsup 11u 0 210u 0 211u $&vsup ]
tran 0.1u 1.31m 0 0.1u
meas tran i_off find i(vmdac) at = 209u
meas tran i_100 find i(vmdac) at = 310u
meas tran i_1m find i(vmdac) at = 1.21m
meas tran i_end find i(vmdac) at = 1.31m
let r_100 = i_100 / $idac_op
let r_1m = i_1m / $idac_op
let i_off_na = 1e9 * i_off
meas tran t_rel when v(xref.byp) = 1 fall = 1
let t_rel_us = 1e6 * t_rel
echo "release_ratio = $&r_1m (1 ms after release), $&r_100 at 100 us, $&i_off_na nA while forced off, bypass released at $&t_rel_us us"
write /tmp/w/ref/release.raw i(vmdac) v(xref.det) v(xref.su) v(xref.vp) v(xref.vpo) v(xref.byp)
alter @vfo[pwl] = [ 0 $&vsup 1 $&vsup ]

* operating point straight into gmin stepping
echo "ref_block: operating point with noopiter"
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
option noopiter
op
let iref = i(vmdac)
echo "idac_ua_noopiter = $&iref"
print v(xref.vp) v(xref.vpo) v(xref.det)
rusage time
.endc
.end
