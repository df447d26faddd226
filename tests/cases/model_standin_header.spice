* Header for the model's stand-in cells, no kit
.temp 27
.param vdd=1.8

* MIM unit at 2 fF/um2, w and l in um
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cmim c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1

* Board parts, unlike the nominal ones so that each is told apart
.param lg=5n lg_scale=1.2 lg_q=12 ld=10n ld_scale=0.9 ld_q=15 rfeed=10 rshunt=560

* Bond wires 1.2 mm long at a 120 um pitch
.param bond_length=1.2 bond_radius=0.0125 bond_pitch=0.12 bond_coupled=1
