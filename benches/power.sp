daubeta supply power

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

* PD released at 0.5 us, since the DC equations also hold at the parked loop
vpd pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd_drive pd 1k

* RF ports
rsource rfin 0 50
rload rfout 0 50

xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
xdut vdd vddo vss vsso pin_rfin ldc pin_rfout pd daubeta

.control
save vdd#branch vddo#branch v(vdd) v(vddo)
tran 2n 50u 0 2n

* Check that the run reached the end of the window
let stop = time[length(time) - 1]
if stop < 49.999u
  echo "error: the transient stopped at $&stop s, before the end of the averaging window"
  quit 1
end

* Average after 40 us
let core_power = -v(vdd) * vdd#branch
let buffer_power = -v(vddo) * vddo#branch
let core_average = -1e30
let buffer_average = -1e30
meas tran core_average avg core_power from=40u to=50u
meas tran buffer_average avg buffer_power from=40u to=50u
if core_average < -1e29
  echo "error: the core power was not measured"
  quit 1
end
if buffer_average < -1e29
  echo "error: the buffer power was not measured"
  quit 1
end

let core_mw = 1e3 * core_average
let total_mw = 1e3 * (core_average + buffer_average)
echo "core_mw = $&core_mw"
echo "total_mw = $&total_mw"
.endc

.end
