daubeta start-up from a supply ramp

.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.include ip/daubeta_supply.spice
.option num_threads=1

* Supplies ramped from 0 over 10 us, starting at 1 us
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
vsupplyo supplyo 0 pwl(0 0 1u 0 11u {vdd})

* Pin currents
vdd vdd vdd_board 0
vddo vddo vddo_board 0

* PD held low
vpd pd_low 0 0
rpd pd_low pd 1k

* RF ports
rsource rfin 0 50
rload rfout 0 50

xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
xdut vdd vddo vss vsso pin_rfin ldc pin_rfout pd daubeta

.control
set wr_singlescale
set wr_vecnames
save vdd#branch vddo#branch v(pd) v(vdd)

* Run past the final value, 60 us after the start of the ramp
tran 2n 70u 0 2n
let core_current = -vdd#branch
let buffer_current = -vddo#branch
wrdata startup.txt core_current buffer_current v(pd) v(vdd)
.endc

.end
