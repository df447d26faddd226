* Stand-in core and buffer with known small-signal parameters

* Shunt-feedback core: Gm as a VCCS, Rf, Cin and Cd as MIM units
.subckt daubeta_core VDD VSS IN OUT LDC PG FBP FBN NB NC PC PDB
xcin IN g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cg1 g1 VSS 600f
rg1 g1 gx 10k
cx gx VSS 100p
rf OUT g1 1.4k
gcore OUT VSS g1 VSS 16m
cout OUT VSS 200f
rout OUT VSS 2k
xcd OUT LDC sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cldc LDC VSS 20f
rn g1 NB 9.5k
gsupply OUT VSS VDD VSS 3m
csupply VDD VSS 1p
cvdd_out VDD OUT 50f
.ends daubeta_core

* Follower: gm as a VCCS from VDDO, gmb as a conductance to its own ground return, the coupling and DC block as MIM units
.subckt daubeta_buffer VDD VDDO VSS VSSO IN PG PDB BN OUT
xcouple IN gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
rgate gate VSS 20k
cgate gate VSS 30f
cgs gate source 40f
gfollow VDDO source gate source 19m
rsource source VSSO 333.333333
csource source VSS 300f
xblock1 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xblock2 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xblock3 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xblock4 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cvdd VDD VSS 0.5p
cvddo VDDO VSS 2p
cvsso VSSO VSS 1p
.ends daubeta_buffer

* Supply leaf: 12 ohm of feed, three MIM units of 3.2 pF as the bank, 0.3 pF at the pin
.subckt daubeta_supply VDD VDDC VSS
rfeed VDD VDDC 12
xbank1 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xbank2 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xbank3 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cpin VDD VSS 0.3p
.ends daubeta_supply
