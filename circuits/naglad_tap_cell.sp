* Naglad boost tap

* i_b = k*(0.2186*e7 + 0.1916*e6 - 0.4102*e5)*I_out0 from three E cells on
* one Enz-Punzenberger node. Emitter counts 8:7:15 set the weights, and the
* reference (base r0, 15 emitters) runs at I_k = k*135.4 uA. The taps' DC
* cancels, so the output DC does not move with the boost code.
* The parent joins loop_sense and loop_drive; a testbench breaks the loop there.
.subckt naglad_tap_cell x5 x6 x7 r0 vrc vpk vpf vnf isum vdd vss loop_sense loop_drive
* reference, 8 + 7 emitters
xqr1 ct r0 et vss npn13G2 Nx=8
xqr2 ct r0 et vss npn13G2 Nx=7
* collector cascode on vrc holds ct near r0
* 40u puts I_k at boost code 3 near the density of the vrc replica
xmc kt vrc ct vss sg13_hv_nmos w=40u l=0.45u ng=2 as=11p ad=11p ps=42u pd=42u
xp1 kt vpk vdd naglad_psrc
xp2 kt vpk vdd naglad_psrc
xp3 kt vpk vdd naglad_psrc
xp4 kt vpk vdd naglad_psrc
xp5 kt vpk vdd naglad_psrc
xp6 kt vpk vdd naglad_psrc
xp7 kt vpk vdd naglad_psrc
xp8 kt vpk vdd naglad_psrc
* Trickle of about 0.4 uA keeps the tap HBTs biased at boost code 0, where
* an HBT at zero current stalls the simulator's self-heating model. It leaves
* k near 0.01, under 0.1 dB at cutoff.
xpt kt vpf vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* loop follower lifts the loop node one VBE above the loop device's gate
xqf cf kt loop_sense vss npn13G2 Nx=2
* collector cascode on vrc: the follower's base kt sits only one VBE above the
* loop device's gate, so vfc would leave it 1.41 V of VCE at ff, -40 C
xmf2 vdd vrc cf vss sg13_hv_nmos w=10u l=0.45u as=5.5p ad=5.5p ps=21u pd=21u
* bleed, 0.8 uA to 1.9 uA over the corners, keeps the cascode on when the
* follower turns off: at boost code 0 a square wave's edge swings the ladder
* nodes so far that loop_sense falls to ground, and cf, held about 0.14 V
* above its DC level (1.37 V at ff, -40 C), keeps the follower under 1.5 V
* of VCE. Small, because at ss, 3.0 V, 125 C, boost code 3 the follower runs
* saturated, and a lower cf pulls more of I_k into its base (this bleed
* takes 1.1 uA of I_k's 160 uA there at code 15).
xbl cf vnf vss vss sg13_hv_nmos w=0.5u l=10u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xnf loop_sense vnf vss naglad_nsrc
xmf et loop_drive vss vss sg13_hv_nmos w=20u l=0.45u as=11p ad=11p ps=42u pd=42u
* 0.1 pF on kt gives the loop 59 to 61 degrees of margin at boost code 3 over
* the corners (crossover near 790 MHz at fast). Without it the margin was 13 to
* 22 degrees.
xck kt vss cap_cmim w=8.2u l=8.2u

* V7 and I6 taps sink from the summing node
xq7 isum x7 et vss npn13G2 Nx=8
xq6 isum x6 et vss npn13G2 Nx=7

* V5 tap, inverted by a short degenerated mirror
xq5a c5 x5 et vss npn13G2 Nx=8
xq5b c5 x5 et vss npn13G2 Nx=7
* cascode on vrc holds c5 near r0
xmc5 p5 vrc c5 vss sg13_hv_nmos w=20u l=0.45u as=11p ad=11p ps=42u pd=42u
* gm/I near 5 with 0.73 kohm, pole well above 20 fc(15)
xrd vdd sd vdd rppd w=1u l=2.8u
xrs vdd so vdd rppd w=1u l=2.8u
xmd p5 p5 sd vdd sg13_hv_pmos w=12u l=0.45u as=6p ad=6p ps=25u pd=25u
xmo isum p5 so vdd sg13_hv_pmos w=12u l=0.45u as=6p ad=6p ps=25u pd=25u

* wire load
cwk kt vss 5f
cwe et vss 5f
cwp p5 vss 5f
.ends naglad_tap_cell
