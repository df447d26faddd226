* daubeta top level

.subckt daubeta VDD VDDO VSS VSSO RFIN LDC RFOUT PD

* Damped supply for every block on VDD
xsupply VDD VDDC VSS daubeta_supply

* LNA inside the reference loop
xcore VDDC VSS RFIN OUT LDC PG FBP FBN NB NC PC PDB daubeta_core
xota VDDC VSS FBP FBN PG NB daubeta_ota
xstartup VDDC VSS PD PDB PG NB NC FBP BN daubeta_startup

* Output buffer on its own supply and ground return, which keeps its current out of the input's ground
xbuffer VDDC VDDO VSS VSSO OUT PG PDB BN RFOUT daubeta_buffer
.ends daubeta
