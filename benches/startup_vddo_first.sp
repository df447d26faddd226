daubeta start-up with VDDO up before VDD

.option num_threads=1
.include ip/daubeta.spice
.include benches/board.spice
.include ip/daubeta_core.spice
.include ip/daubeta_ota.spice
.include ip/daubeta_startup.spice
.include ip/daubeta_buffer.spice
.include ip/daubeta_supply.spice

* VDDO ramps over 10 us from 1 us, VDD over 10 us from 20 us
vsupply supply 0 pwl(0 0 20u 0 30u {vdd})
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
save vdd#branch vddo#branch
tran 2n 90u 0 2n

* Check that the run reached its end
let stop = time[length(time) - 1]
if stop < 89.999u
  echo "error: the transient stopped at $&stop s"
  quit 1
end

* Peak currents while VDDO alone is up, and after VDD follows
let core_current = -vdd#branch
let buffer_current = -vddo#branch
let vddo_alone_peak = -1
let buffer_peak = -1
let core_final = -1
meas tran vddo_alone_peak max buffer_current from=1u to=20u
meas tran buffer_peak max buffer_current from=20u to=90u
meas tran core_final avg core_current from=85u to=90u
if vddo_alone_peak < 0 or buffer_peak < 0 or core_final < 0
  echo "error: a measure found no value"
  quit 1
end

* Settling of the core current, by the 5% rule, from the start of the VDD ramp
let band = abs(core_current - core_final) - 0.05 * core_final
let last_outside = -1
meas tran last_outside when band=0 cross=last
if last_outside < 0
  echo "error: the core current never left its 5% band"
  quit 1
end
let startup_us = 1e6 * (last_outside - 20u)
let vddo_alone_peak_ua = 1e6 * vddo_alone_peak
let buffer_peak_ma = 1e3 * buffer_peak
let core_final_ma = 1e3 * core_final
echo "vddo_alone_peak_ua = $&vddo_alone_peak_ua"
echo "buffer_peak_ma = $&buffer_peak_ma"
echo "core_final_ma = $&core_final_ma"
echo "startup_us = $&startup_us"
.endc

.end
