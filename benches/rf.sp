daubeta S-parameters and noise figure at 2.4 GHz

.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.include ip/daubeta_supply.spice
.option num_threads=1

* Supplies, VDDO offset only by a design-aid run
.param vddo_offset=0
vsupply supply 0 {vdd}
vsupplyo supplyo 0 {vdd+vddo_offset}

* Pin currents
vdd vdd vdd_board 0
vddo vddo vddo_board 0

* PD released at 0.5 us while parked, held low once park is 0
.param park=1
vpd pd_drive 0 pwl(0 {vdd*park} 0.5u {vdd*park} 0.501u 0)
rpd pd_drive pd 1k

* Ports with noiseless 50 ohm sources
vp1 emf1 0 dc 0 ac 1
rp1 emf1 rfin 50 noisy=0
vp2 emf2 0 dc 0 ac 0
rp2 emf2 rfout 50 noisy=0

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
unset sqrnoise
* The noise vectors must be saved too, or the noise run is dropped.
save vdd#branch v(emf1) v(emf2) v(rfin) v(rfout) onoise_spectrum inoise_spectrum onoise_total inoise_total

* Core supply current
op
let core_ma = -1000 * vdd#branch
print core_ma

* Port 1 driven
* The sweep runs 4.49 decades at 100 points a decade, from just below 1 MHz to just above 30 GHz, with
* its ends placed so that 2.4 GHz is a point.
ac dec 100 977.712666673k 30.2142098831g
wrdata rf_port1.txt v(emf1) v(emf2) v(rfin) v(rfout)

* Port 2 driven
alter vp1 ac = 0
alter vp2 ac = 1
ac dec 100 977.712666673k 30.2142098831g
wrdata rf_port2.txt v(emf1) v(emf2) v(rfin) v(rfout)

* Noise referred to port 1
alter vp1 ac = 1
alter vp2 ac = 0
noise v(rfout) vp1 lin 41 0.4g 4.4g
* Noise leaves the integrated plot current, so step back to the densities.
setplot previous
wrdata rf_noise.txt onoise_spectrum inoise_spectrum
.endc

.end
