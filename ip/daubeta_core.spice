* daubeta core: beta-multiplier reference with the LNA inside

.subckt daubeta_core VDD VSS IN OUT LDC PG FBP FBN NB NC PC PDB

* NMOS input, the reference's diode through Rf
xm1 x1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18 $ gm/ID near 17 at 750 uA, VGS1 above 0.5 V at fast_hot
xm1c OUT NC x1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ narrower than M1 to keep OUT light

* PMOS input, K = 5 units of M4
xm3 x3 g3 s3 VDD sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=40 ad=26.1 as=27.4 pd=11.6 ps=21.18 $ minimum L for fT, 4.5 um fingers as M4, gm/ID near 10.5
xm3c OUT PC x3 VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=5.8 ps=16.38 $ its VSD is PC + VSG3c - VGS1, so PC sets it

* Reference device, same size as M1 at a fifth of its current
xm2 x2 NB s2 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18 $ equal to M1, so VGS1 = VGS2 + I2 R1 sets I2
xm2c FBP nc2 x2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=7.74 $ twice M1c's density

* Mirror input, M3 over K
xm4 x4 PG s4 VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=2.32 ps=11.9 $ eight of M3's fingers, twice the area K = 10 would give
xm4c FBP PC x4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ M3c over K

* Mirror degeneration: Rs4 one unit, Rs3 five in parallel, 36 mV each at typical, which cuts M4's VT offset in I1 by about half
xrs4a VDD rs4a VSS sky130_fd_pr__res_high_po w=8 l=4.25 $ the R1 unit, so Rs3 = Rs4/5 holds over both sheets
xrs4b rs4a s4 sky130_fd_pr__res_generic_po w=4 l=1
xrs3a VDD rs3a VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrs3b rs3a s3 sky130_fd_pr__res_generic_po w=4 l=1
xrs3c VDD rs3c VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrs3d rs3c s3 sky130_fd_pr__res_generic_po w=4 l=1
xrs3e VDD rs3e VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrs3f rs3e s3 sky130_fd_pr__res_generic_po w=4 l=1
xrs3g VDD rs3g VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrs3h rs3g s3 sky130_fd_pr__res_generic_po w=4 l=1
xrs3i VDD rs3i VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrs3j rs3i s3 sky130_fd_pr__res_generic_po w=4 l=1
xcs3 s3 VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 13 ohm at 2.4 GHz, so M3 keeps about 90% of its gm at RF

* Loop compensation, across M4 so that a break at PG cuts every loop
xcc PG FBP sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, unity gain 1.2 to 2.5 MHz over the corners

* R1, two units of res_high_po and res_generic_po in series, 474 ohm
xr1a s2 r1a VSS sky130_fd_pr__res_high_po w=8 l=4.25 $ 225 ohm, heads 18% of the unit
xr1b r1a r1b sky130_fd_pr__res_generic_po w=4 l=1 $ 12 ohm
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=8 l=4.25
xr1d r1c VSS sky130_fd_pr__res_generic_po w=4 l=1

* Rf, six units as R1, so Gm Rf holds whichever way the two sheets move
xrfa OUT rfa VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrfb rfa rfb sky130_fd_pr__res_generic_po w=4 l=1
xrfc rfb rfc VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrfd rfc rfd sky130_fd_pr__res_generic_po w=4 l=1
xrfe rfd rfe VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrff rfe rff sky130_fd_pr__res_generic_po w=4 l=1
xrfg rff rfg VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrfh rfg rfh sky130_fd_pr__res_generic_po w=4 l=1
xrfi rfh rfi VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrfj rfi rfj sky130_fd_pr__res_generic_po w=4 l=1
xrfk rfj rfk VSS sky130_fd_pr__res_high_po w=8 l=4.25
xrfl rfk g1 sky130_fd_pr__res_generic_po w=4 l=1

* DC blocks: input, PMOS gate, load
xcin IN g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 33 ohm at 2.4 GHz
xcinv g1 g3 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, nine times Cgg3, so M3 keeps 90% of the input
xcd OUT LDC sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, its series resonance with Ld and the bond wire falls near 0.95 GHz

* G3 takes its DC from PG
xrc PG g3 VSS sky130_fd_pr__res_high_po w=0.69 l=5.5 $ 3.1 kohm, pole near 31 MHz with Cinv and Cgg3

* NB filter isolates the reference branch from G1
xrn g1 NB VSS sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 9.5 kohm, pole near 40 MHz with Cn and Cgg2
xcn NB VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF beside M2's gate

* PC from the tap of M2c's bias string, opened in power-down
xmpcs pct PDB pcs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts PC's branch, so the pull-up draws nothing
xrpc pcs PC VSS sky130_fd_pr__res_high_po w=0.69 l=1 $ 1 kohm, the tap's own 3 kohm does most of the filtering
xcpc PC VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, AC ground for both PMOS cascodes
xmpcu PC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns M3c and M4c off in power-down

* FBN, OUT low-passed so the OTA sees no RF
xrfbn OUT FBN VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ 18.6 kohm, light on OUT, pole near 80 MHz
xcfbn FBN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF

* NC bias: a diode over 0.27 V of poly
xmbp1 nd1 PG sp1 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ four times the area of a first-cut copy, about 38 uA
xrp1 VDD sp1 VSS sky130_fd_pr__res_high_po w=1 l=1.71 $ 935 ohm, the drop of Rs4 at mbp1's 38 uA
xmnd1 nd1 nd1 sd1 VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ 8 uA/um, near M1c's 6, so NC follows M1c's VGS
xrnb1 sd1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.7 $ 7.1 kohm, the VDS left to M1
xrnc nd1 NC VSS sky130_fd_pr__res_high_po w=0.69 l=6 $ 3.3 kohm, pole near 45 MHz
xcnc NC VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* M2c's own bias clears I2 R1 under M2, and its tap sets PC
xmbp2 nd2 PG sp2 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16 $ as mbp1, about 32 uA
xrp2 VDD sp2 VSS sky130_fd_pr__res_high_po w=1 l=2.25 $ 1.11 kohm, the drop of Rs4 at mbp2's 32 uA
xmnd2 nd2 nd2 sd2 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 14 uA/um, near M2c's 12.5, so nc2 follows M2c's VGS
xrnb2a sd2 pct VSS sky130_fd_pr__res_high_po w=0.35 l=3.42 $ with xrnb2b 10.6 kohm, 0.36 V, the VDS of M2 plus I2 R1
xrnb2b pct VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.5 kohm, PC near 0.22 V, so M3 keeps 70 mV and M3c 107 mV at the worst crossings
xrnc2 nd2 nc2 VSS sky130_fd_pr__res_high_po w=0.69 l=6 $ 3.3 kohm, pole near 45 MHz
xcnc2 nc2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

.ends daubeta_core
