daubeta supply rejection from the board supply to RFOUT

.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.include ip/daubeta_supply.spice
.option num_threads=1

* Board supplies, each with a small-signal source
vsupply supply 0 dc {vdd} ac 1
vsupplyo supplyo 0 dc {vdd} ac 1

* Pin currents, vdd also the small-signal source at the macro's VDD pin
vdd vdd vdd_board dc 0 ac 0
vddo vddo vddo_board 0

* PD released at 0.5 us while parked, held low once park is 0
.param park=1
vpd pd_drive 0 pwl(0 {vdd*park} 0.5u {vdd*park} 0.501u 0)
rpd pd_drive pd 1k

* RF ports
rsource rfin 0 50
rload rfout 0 50

xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
xdut vdd vddo vss vsso pin_rfin ldc pin_rfout pd daubeta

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
save vdd#branch v(supply) v(supplyo) v(vdd) v(vdd_board) v(xboard.vdd_board) v(rfout)

* Core supply current, a dead loop shows here
op
let core_ma = -1000 * vdd#branch
print core_ma

* Drive both rails, which are one on the board
ac dec 100 100k 10g
let rails_db = db(v(rfout) / v(supply))
wrdata supply_rails.txt rails_db
let rails_1mhz_db = -1e30
meas ac rails_1mhz_db find rails_db at=1meg
if rails_1mhz_db < -1e29
  echo "error: both rails to RFOUT at 1 MHz was not measured"
  quit 1
end
let rails_2g4_db = -1e30
meas ac rails_2g4_db find rails_db at=2.4g
if rails_2g4_db < -1e29
  echo "error: both rails to RFOUT at 2.4 GHz was not measured"
  quit 1
end

* Macro alone, from the decoupled board node to RFOUT, with both rails driven
* The board's bead and decoupling set the figure from SUPPLY, so this one is taken after them.
let macro_db = db(v(rfout) / v(xboard.vdd_board))
wrdata supply_macro.txt macro_db
let macro_1mhz_db = -1e30
meas ac macro_1mhz_db find macro_db at=1meg
if macro_1mhz_db < -1e29
  echo "error: the decoupled VDD node to RFOUT at 1 MHz was not measured"
  quit 1
end
let macro_2g4_db = -1e30
meas ac macro_2g4_db find macro_db at=2.4g
if macro_2g4_db < -1e29
  echo "error: the decoupled VDD node to RFOUT at 2.4 GHz was not measured"
  quit 1
end

* Drive SUPPLY alone
alter vsupplyo ac = 0
ac dec 100 100k 10g
let supply_db = db(v(rfout) / v(supply))
wrdata supply_supply.txt supply_db
let supply_1mhz_db = -1e30
meas ac supply_1mhz_db find supply_db at=1meg
if supply_1mhz_db < -1e29
  echo "error: SUPPLY to RFOUT at 1 MHz was not measured"
  quit 1
end
let supply_2g4_db = -1e30
meas ac supply_2g4_db find supply_db at=2.4g
if supply_2g4_db < -1e29
  echo "error: SUPPLY to RFOUT at 2.4 GHz was not measured"
  quit 1
end

* Drive SUPPLYO alone
alter vsupply ac = 0
alter vsupplyo ac = 1
ac dec 100 100k 10g
let supplyo_db = db(v(rfout) / v(supplyo))
wrdata supply_supplyo.txt supplyo_db
let supplyo_1mhz_db = -1e30
meas ac supplyo_1mhz_db find supplyo_db at=1meg
if supplyo_1mhz_db < -1e29
  echo "error: SUPPLYO to RFOUT at 1 MHz was not measured"
  quit 1
end
let supplyo_2g4_db = -1e30
meas ac supplyo_2g4_db find supplyo_db at=2.4g
if supplyo_2g4_db < -1e29
  echo "error: SUPPLYO to RFOUT at 2.4 GHz was not measured"
  quit 1
end

* Drive the macro's VDD pin alone, the board quiet
alter vsupplyo ac = 0
alter vdd ac = 1
ac dec 100 100k 10g
let pin_db = db(v(rfout) / (v(vdd) - v(vdd_board)))
wrdata supply_pin.txt pin_db
let pin_1mhz_db = -1e30
meas ac pin_1mhz_db find pin_db at=1meg
if pin_1mhz_db < -1e29
  echo "error: the VDD pin to RFOUT at 1 MHz was not measured"
  quit 1
end
let pin_2g4_db = -1e30
meas ac pin_2g4_db find pin_db at=2.4g
if pin_2g4_db < -1e29
  echo "error: the VDD pin to RFOUT at 2.4 GHz was not measured"
  quit 1
end
.endc

.end
