daubeta two-tone intermodulation and single-tone compression at 2.4 GHz

.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.include ip/daubeta_supply.spice
.option num_threads=1
* Tighter than the default, since the weakest products lie about 60 dB under the tones
.option reltol=1e-4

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

* Two tones in series behind a noiseless 50 ohm source, 50 ohm load
.param tone_low=2.4g tone_high=2.41g emf_low=0 emf_high=0
vtone_low emf1 emf_mid dc 0 sin(0 {emf_low} {tone_low})
vtone_high emf_mid 0 dc 0 sin(0 {emf_high} {tone_high})
rp1 emf1 rfin 50 noisy=0
rp2 rfout 0 50 noisy=0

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
destroy all

* Tones 10 MHz apart, five times the loop's bandwidth, both on a 10 MHz grid
* The 100 ns window then holds a whole number of periods of every tone and product.
* Each record starts 1 ns before the window, because ngspice writes its first point after tstart.
set tone_low = 2.4e9
set tone_high = 2.41e9
set settle = 100e-9
set window = 100e-9
set step = 2e-12
set record = 99e-9
set stop = 200e-9
alterparam tone_low = $tone_low
alterparam tone_high = $tone_high
echo "tone_low_hz $tone_low" > twotone_plan.txt
echo "tone_high_hz $tone_high" >> twotone_plan.txt
echo "window_start_s $settle" >> twotone_plan.txt
echo "window_s $window" >> twotone_plan.txt
echo "step_s $step" >> twotone_plan.txt

set wr_singlescale
set wr_vecnames
save v(emf1) v(rfout)

* Record the two-tone runs, available power per tone in dBm
foreach power -40 -35 -30 -25
  let emf = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alterparam emf_low = $&emf
  alterparam emf_high = $&emf
  reset
  tran $step $stop $record $step
  wrdata twotone_{$power}.txt v(emf1) v(rfout)
  echo "twotone twotone_{$power}.txt $power" >> twotone_plan.txt
  destroy all
end

* Record the single-tone power sweep for compression
alterparam emf_high = 0
foreach power -35 -27 -24 -22 -20 -18 -16 -14
  let emf = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alterparam emf_low = $&emf
  reset
  tran $step $stop $record $step
  wrdata compression_{$power}.txt v(emf1) v(rfout)
  echo "compression compression_{$power}.txt $power" >> twotone_plan.txt
  destroy all
end
.endc

.end
