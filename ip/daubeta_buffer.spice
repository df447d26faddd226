* daubeta output buffer

.subckt daubeta_buffer VDD VDDO VSS VSSO IN PG PDB BN OUT

* input coupling and gate bias
xcouple IN gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, ten times the gate load, so the divider costs under 1 dB
xbias PDB gate VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, over a hundred times the gate node impedance at 2.4 GHz, 12 ns wake-up

* follower
xfollower VDDO gate source VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ widest that keeps the input load under 50 fF, lvt for more gm at that width

* current sink mirrored from the reference
xcopy BN PG sc VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ on VDD, since PG is referred to VDD, about 48 uA
xrcopy VDD sc VSS sky130_fd_pr__res_high_po w=1 l=1.11 $ 740 ohm, the drop of the core's Rs4 at 48 uA, so the copy follows M4
xdiode BN BN VSSO VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 1 um long for matching
xsink source BN VSSO VSS sky130_fd_pr__nfet_01v8 w=260 l=1 nf=52 ad=37.7 as=39.15 pd=15.08 ps=25.66 $ 52 units for 2.5 mA, 0.44 V or more of headroom at 1.62 V

* output DC block
xblock1 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit the kit draws, 1.8 pF
xblock2 OUT source sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in all, 18 ohm at 2.4 GHz; four units left the 220 MHz peak within 1.3 dB of the band, two hold it 5.8 dB under

* estimated wire loads
cwire_in IN VSS 4f
cwire_gate gate VSS 9f $ mostly the bottom plate of the coupling capacitor
cwire_source source VSS 70f $ mostly the bottom plates of the DC block
cwire_bn BN VSS 5f
cwire_out OUT VSS 10f

.ends daubeta_buffer
