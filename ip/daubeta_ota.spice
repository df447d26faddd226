* daubeta OTA: five transistors

.subckt daubeta_ota VDD VSS INP INN OUT TAIL

* LVT pair: the common mode is only VGS1, so the tail keeps its headroom
xm1 d1 INP common VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2 $ gm/ID near 20 at 5 uA, 5 um2 for offset
xm2 OUT INN common VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2 $ matches xm1

* PMOS mirror load
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ long for output resistance and matching
xm4 OUT d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ matches xm3

* Tail on NB, so its current follows the core's
xm5 common TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 4.4 uA at typical, 1.8 to 7.9 uA over the corners and crossings

.ends daubeta_ota
