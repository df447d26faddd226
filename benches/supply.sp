daubeta supply rejection from VDD and VDDO to RFOUT

.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.option num_threads=1

* Supplies, each with a small-signal source
vsupply supply 0 dc {vdd} ac 1
vsupplyo supplyo 0 dc {vdd} ac 0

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

xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss pin_rfin ldc pin_rfout daubeta_board
xdut vdd vddo vss pin_rfin ldc pin_rfout pd daubeta

* Nodesets, taken from the wake-up run in the control section
.param guess_pg=0 guess_out=0 guess_fbp=0 guess_nc=0 guess_nc2=0
.nodeset v(xdut.pg)={guess_pg} v(xdut.out)={guess_out} v(xdut.fbp)={guess_fbp} v(xdut.nc)={guess_nc} v(xdut.xcore.nc2)={guess_nc2}

.control
* Wake the loop from power-down first, because the DC equations also hold at the parked loop
save v(xdut.pg) v(xdut.out) v(xdut.fbp) v(xdut.nc) v(xdut.xcore.nc2)
tran 5n 6u
let guess = v(xdut.pg)[length(time) - 1]
alterparam guess_pg = $&guess
let guess = v(xdut.out)[length(time) - 1]
alterparam guess_out = $&guess
let guess = v(xdut.fbp)[length(time) - 1]
alterparam guess_fbp = $&guess
let guess = v(xdut.nc)[length(time) - 1]
alterparam guess_nc = $&guess
let guess = v(xdut.xcore.nc2)[length(time) - 1]
alterparam guess_nc2 = $&guess
alterparam park = 0
reset

set wr_singlescale
set wr_vecnames
save vdd#branch v(vdd) v(vddo) v(rfout)

* Core supply current, a dead loop shows here
op
let core_ma = -1000 * vdd#branch
print core_ma

* VDD driven
ac dec 20 10k 10g
let vdd_to_rfout_db = db(v(rfout) / v(vdd))
wrdata supply_vdd.txt vdd_to_rfout_db
let vdd_1mhz_db = -1e30
meas ac vdd_1mhz_db find vdd_to_rfout_db at=1meg
if vdd_1mhz_db < -1e29
  echo "error: VDD to RFOUT at 1 MHz was not measured"
  quit 1
end
let vdd_2g4_db = -1e30
meas ac vdd_2g4_db find vdd_to_rfout_db at=2.4g
if vdd_2g4_db < -1e29
  echo "error: VDD to RFOUT at 2.4 GHz was not measured"
  quit 1
end

* VDDO driven
alter vdd ac = 0
alter vddo ac = 1
ac dec 20 10k 10g
let vddo_to_rfout_db = db(v(rfout) / v(vddo))
wrdata supply_vddo.txt vddo_to_rfout_db
let vddo_1mhz_db = -1e30
meas ac vddo_1mhz_db find vddo_to_rfout_db at=1meg
if vddo_1mhz_db < -1e29
  echo "error: VDDO to RFOUT at 1 MHz was not measured"
  quit 1
end
let vddo_2g4_db = -1e30
meas ac vddo_2g4_db find vddo_to_rfout_db at=2.4g
if vddo_2g4_db < -1e29
  echo "error: VDDO to RFOUT at 2.4 GHz was not measured"
  quit 1
end

.endc

.end
