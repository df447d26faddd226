* daubeta top level

.subckt daubeta VDD VDDO VSS RFIN LDC RFOUT PD

* LNA inside the reference loop
xcore VDD VSS RFIN OUT LDC PG FBP FBN NB NC PC PDB daubeta_core
xota VDD VSS FBP FBN PG NB daubeta_ota
xstartup VDD VSS PD PDB PG NB NC FBP BN daubeta_startup

* Output buffer on its own supply
xbuffer VDD VDDO VSS OUT PG PDB BN RFOUT daubeta_buffer
.ends daubeta
