* Stand-in cells for the model bench, no kit devices besides the MIM names
.subckt daubeta_core VDD VSS IN OUT LDC PG FBP FBN NB NC PC PDB
xcin IN g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cpar IN g1 88f
rf OUT g1 1.4k
xcd OUT LDC sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends daubeta_core

.subckt daubeta_ota VDD VSS INP INN OUT TAIL
rload OUT VSS 1meg
.ends daubeta_ota

.subckt daubeta_startup VDD VSS PD PDB PG NB NC FBP BN
rpdb PDB VDD 1k
.ends daubeta_startup

.subckt daubeta_buffer VDD VDDO VSS VSSO IN PG PDB BN OUT
xcouple IN gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xblock1 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xblock2 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rsource source VSSO 50
.ends daubeta_buffer

.subckt daubeta_supply VDD VDDC VSS
rfeed VDD VDDC 15
xbank VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends daubeta_supply
