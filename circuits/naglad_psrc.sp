* Naglad unit PMOS source

* unit hv PMOS source, current set by its gate line
.subckt naglad_psrc out vg vdd
* rppd degeneration cuts mismatch and noise (about 90 mV at 41 uA)
xr vdd s vdd rppd w=0.5u l=4u
* long enough for output resistance, short enough for area
xm out vg s vdd sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
.ends naglad_psrc
