* daubeta top level

.subckt daubeta VDD VDDO VSS RFIN RFOUT PD

* Input network
xpad RFIN VSS daubeta_pad
xlg RFIN IN daubeta_lg

* LNA inside the reference loop
xcore VDD VSS IN OUT LDC PG FBP FBN NB NC PC PDB daubeta_core
xld LDC VDD daubeta_ld
xota VDD VSS FBP FBN PG NB daubeta_ota
xstartup VDD VSS PD PDB PG NB NC FBP BN daubeta_startup

* Output buffer on its own supply
xbuffer VDD VDDO VSS OUT PG PDB BN RFOUT daubeta_buffer
.ends daubeta
