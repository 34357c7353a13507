* Naglad unit NMOS sink

* unit hv NMOS sink, current set by its gate line
.subckt naglad_nsrc out vg vss
xr s vss vss rppd w=0.5u l=4u
xm out vg s vss sg13_hv_nmos w=2u l=1u as=1.1p ad=1.1p ps=5.1u pd=5.1u
.ends naglad_nsrc
