* daubeta on-chip supply filter

.subckt daubeta_supply VDD VDDC VSS

* Series feed, damps the bond wires against the bank
xfeed VDD VDDC sky130_fd_pr__res_generic_po w=20 l=6.2 $ 15 ohm, so the bond wires against the bank ring with a Q near 0.5, and 2.4 GHz ripple is 10 dB down at VDDC

* MIM bank
xbank1 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF a unit, 20 pF in all
xbank2 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbank3 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbank4 VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends daubeta_supply
