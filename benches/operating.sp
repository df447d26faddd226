daubeta operating point of the stacked devices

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

* Ports terminated
rs rfin 0 50
rl rfout 0 50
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
save all
op

* Print the core current first, a dead loop shows here
let core_ma = -1000 * vdd#branch
print core_ma

* Print the drop across the on-chip supply feed, which comes out of every stacked device's headroom
let supply_drop_mv = 1000 * (v(vdd) - v(xdut.vddc))
print supply_drop_mv

* Print VDS less VDSAT of each stacked device
let margin_m1 = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1c = abs(@m.xdut.xcore.xm1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm1c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2 = abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2c = abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3 = abs(@m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m3c = abs(@m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m4 = abs(@m.xdut.xcore.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m4c = abs(@m.xdut.xcore.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
let margin_tail = abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pair = abs(@m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_sink = abs(@m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat])
print margin_m1 margin_m1c margin_m2 margin_m2c margin_m3 margin_m3c margin_m4 margin_m4c margin_tail margin_pair margin_sink

* Print the branch currents and the loop's nodes
let i1_ua = 1e6 * @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let i2_ua = 1e6 * @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let gm1_ms = 1e3 * @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm3_ms = 1e3 * @m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8[gm]
let tail_ua = 1e6 * @m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[id]
let copy_ua = 1e6 * @m.xdut.xcore.xmbp1.msky130_fd_pr__pfet_01v8[id]
let sink_ma = 1e3 * @m.xdut.xbuffer.xsink.msky130_fd_pr__nfet_01v8[id]
print i1_ua i2_ua gm1_ms gm3_ms tail_ua copy_ua sink_ma
print v(xdut.out) v(xdut.pg) v(xdut.fbp) v(xdut.nb) v(xdut.nc) v(xdut.pc)

* Print the kick gate, which must sit near VSS once the loop runs
print v(xdut.xstartup.kick)
.endc
.end
