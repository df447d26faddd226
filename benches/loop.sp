daubeta reference loop gain, broken at PG

.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.include ip/daubeta_supply.spice
.option num_threads=1

* Supplies
vsupply supply 0 {vdd}
vsupplyo supplyo 0 {vdd}

* Pin currents
vdd vdd vdd_board 0
vddo vddo vddo_board 0

* PD released at 0.5 us while parked, held low once park is 0
.param park=1
vpd pd_drive 0 pwl(0 {vdd*park} 0.5u {vdd*park} 0.501u 0)
rpd pd_drive pd 1k

* RF ports
rsource rfin 0 50
rload rfout 0 50

* Macro as in its top level, with the OTA output on its own node
xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
xsupply vdd vddc vss daubeta_supply
xcore vddc vss pin_rfin out ldc pg fbp fbn nb nc pc pdb daubeta_core
xota vddc vss fbp fbn pg_ota nb daubeta_ota
xstartup vddc vss pd pdb pg nb nc fbp bn daubeta_startup
xbuffer vddc vddo vss vsso out pg pdb bn pin_rfout daubeta_buffer

* Tian injection between the OTA output and PG
vtian pg pg_ota dc 0 ac 1
itian 0 pg dc 0 ac 0

* Nodesets, taken from the wake-up run in the control section
.param guess_pg=0 guess_out=0 guess_fbp=0 guess_nc=0 guess_nc2=0
.nodeset v(pg)={guess_pg} v(out)={guess_out} v(fbp)={guess_fbp} v(nc)={guess_nc} v(xcore.nc2)={guess_nc2}

.control
* Wake the loop from power-down first, because the DC equations also hold at the parked loop
save v(pg) v(out) v(fbp) v(nc) v(xcore.nc2)
tran 5n 6u
let guess = v(pg)[length(time) - 1]
alterparam guess_pg = $&guess
let guess = v(out)[length(time) - 1]
alterparam guess_out = $&guess
let guess = v(fbp)[length(time) - 1]
alterparam guess_fbp = $&guess
let guess = v(nc)[length(time) - 1]
alterparam guess_nc = $&guess
let guess = v(xcore.nc2)[length(time) - 1]
alterparam guess_nc2 = $&guess
alterparam park = 0
reset

set wr_singlescale
set wr_vecnames
save v(pg) v(pg_ota) i(vtian)

* Voltage injected
ac dec 100 1k 1g
wrdata loop_voltage.txt v(pg) v(pg_ota) i(vtian)

* Current injected
alter vtian ac = 0
alter itian ac = 1
ac dec 100 1k 1g
wrdata loop_current.txt v(pg) v(pg_ota) i(vtian)
.endc

.end
