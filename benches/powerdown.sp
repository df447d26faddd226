daubeta supply current in power-down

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

* PD asserted
vpd pd_high 0 {vdd}
rpd pd_high pd 1k

* RF ports
rsource rfin 0 50
rload rfout 0 50

xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
xdut vdd vddo vss vsso pin_rfin ldc pin_rfout pd daubeta

.control
save vdd#branch vddo#branch
tran 2n 20u 0 2n

* Check that the run reached the end of the window
let stop = time[length(time) - 1]
if stop < 19.999u
  echo "error: the transient stopped at $&stop s, before the end of the averaging window"
  quit 1
end

* Average both supplies over the last 5 us
let supply_current = -(vdd#branch + vddo#branch)
let supply_average = -1e30
meas tran supply_average avg supply_current from=15u to=20u
if supply_average < -1e29
  echo "error: the supply current was not measured"
  quit 1
end

let supply_ua = 1e6 * supply_average
echo "supply_ua = $&supply_ua"
.endc

.end
