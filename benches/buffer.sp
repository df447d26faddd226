Output buffer testbench
* Run from the project root. Change the corner, vdd and .temp lines for other corners.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.option num_threads=1
.param powerdown=0
.include ip/daubeta_buffer.spice

* supplies and power-down levels
vddo vddo 0 {vdd}
vddr vddr 0 {vdd}
vpd pd 0 {vdd*powerdown}
vpdb pdb 0 {vdd*(1-powerdown)}

* reference and power-down clamps
iref pg 0 {150u*(1-powerdown)}
xref pg pg vddr vddr sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=2.32 ps=11.9
xpgup pg pdb vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnclamp bn pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer, source and load
vin in 0 dc 0.7 ac 1
xbuffer vddr vddo 0 0 in pg pdb bn out daubeta_buffer
rload out port 50
vport port 0 dc 0 ac 0

.control
* bias point
op
let follower_ma = @m.xbuffer.xfollower.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let supply_ma = -i(vddo) * 1e3
let copy_ua = @m.xbuffer.xcopy.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "follower_ma = $&follower_ma"
echo "supply_ma = $&supply_ma"
echo "copy_ua = $&copy_ua"

* gain and input capacitance
destroy all
ac lin 1 2.4g 2.4g
let gain_db = db(v(out))
let cin_ff = -imag(i(vin)) / (2 * pi * frequency) * 1e15
echo "gain_db = $&gain_db"
echo "cin_ff = $&cin_ff"

* output match, driven from the load side
destroy all
alter vin acmag=0
alter vport acmag=1
ac lin 1 2.4g 2.4g
let s22_db = db(2 * v(out) - 1)
echo "s22_db = $&s22_db"

* power-down current
destroy all
alterparam powerdown=1
reset
op
let powerdown_ua = -(i(vddo) + i(vddr)) * 1e6
echo "powerdown_ua = $&powerdown_ua"
.endc
.end
