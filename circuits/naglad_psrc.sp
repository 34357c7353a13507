* Naglad unit PMOS source

* unit hv PMOS source, current set by its gate line
.subckt naglad_psrc out vg vdd
* rppd degeneration cuts mismatch and noise (about 90 mV at 41 uA)
xr vdd s vdd rppd w=0.5u l=4u
* 16u keeps the gate within about 1.6 V of vdd at code 15 and 125 C, so a
* unit still holds its current with its drain 0.5 V under vdd
xm out vg s vdd sg13_hv_pmos w=16u l=1u as=8.8p ad=8.8p ps=33.1u pd=33.1u
.ends naglad_psrc
