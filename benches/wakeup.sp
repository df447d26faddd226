daubeta wake-up from power-down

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

* PD released at 5 us with a 1 ns edge
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rpd pd_drive pd 1k

* RF ports
rsource rfin 0 50
rload rfout 0 50

xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
xdut vdd vddo vss vsso pin_rfin ldc pin_rfout pd daubeta

.control
set wr_singlescale
set wr_vecnames
save vdd#branch vddo#branch v(pd) v(vdd)

* Run past the final value, 60 us after the edge
tran 2n 70u 0 2n
let core_current = -vdd#branch
let buffer_current = -vddo#branch
wrdata wakeup.txt core_current buffer_current v(pd) v(vdd)
.endc

.end
