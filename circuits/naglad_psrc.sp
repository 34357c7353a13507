* Naglad unit PMOS source

* unit hv PMOS source, current set by its gate line
.subckt naglad_psrc out vg vdd
* rppd degeneration cuts mismatch and noise (about 90 mV at 41 uA)
xr vdd s vdd rppd w=0.5u l=4u
* 16u needs its gate 1.34 V to 1.37 V under vdd at 53 uA and 125 C against 1.81 V to
* 1.93 V for a 4u unit, which left the code lines without headroom at ss,
* 3.0 V, 125 C, code 15 (design notes)
xm out vg s vdd sg13_hv_pmos w=16u l=1u as=8.8p ad=8.8p ps=33.1u pd=33.1u
.ends naglad_psrc
