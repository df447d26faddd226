* daubeta start-up and power-down

.subckt daubeta_startup VDD VSS PD PDB PG NB NC FBP BN

* PD inverter
xmip PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only gates and the buffer's bias resistor
xmin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, it drives gates only

* Park PG high, so M3, M4 and every PG copy are off
xmpg PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges PG's 6 pF in tens of ns

* Clamp the low bias nodes to VSS
xmcnb NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds G1 and OUT through Rn and Rf
xmcnc NC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the 1 pF of Cnc in about 10 ns
xmcfb FBP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps Cc's charge defined
xmcbn BN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the buffer's sink

* Kick: pulls PG down while NC shows no core current
xmk PG kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 uA at its peak, 50 to 120 ns after PD falls

* Weak pull-up on the kick gate, off in power-down
xmku kick PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, well under 1 uA once the sense holds the kick off

* NC rises only once the PG copies conduct, then it overcomes the pull-up and ends the kick
xmks kick NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so the kick holds until the core draws current, not only the PG copies
xmkc kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the kick off in power-down, far stronger than the pull-up

* Estimated wire loads
cw1 kick VSS 2f
cw2 PDB VSS 3f
.ends daubeta_startup
