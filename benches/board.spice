* daubeta application board

* Off-chip inductor, its loss set by Q at 2.4 GHz
.subckt daubeta_inductor A B l=1n q=10 f0=2.4g
lcoil A mid {l}
rloss mid B {2*3.14159265*f0*l/q}
.ends daubeta_inductor

* Lg, ahead of the bond wire and the RFIN pad; 6.8 nH with the wire matches the core to 50 ohm, chosen for NF over S11 margin
.subckt daubeta_lg A B
xl A B daubeta_inductor l={lg*lg_scale} q={lg_q}
.ends daubeta_lg

* Ld, from LDC to the decoupled supply; 13 nH with the wire centres the output peak near 2.45 GHz against the core's load shunt
.subckt daubeta_ld A B
xl A B daubeta_inductor l={ld*ld_scale} q={ld_q}
.ends daubeta_ld

* Bond pad, lumped
.subckt daubeta_pad PAD VSS
cpad PAD VSS 100f
.ends daubeta_pad

* Bond wire, about 1 mm of 25 um gold; 0.2 ohm is its skin loss at 2.4 GHz
.subckt daubeta_bond A B
lwire A mid 1n
rwire mid B 0.2
.ends daubeta_bond

* Decoupling capacitor with its mounted ESL and ESR
.subckt daubeta_decap A B c=10p esl=0.5n esr=0.2
cdecap A mid {c}
ldecap mid esr {esl}
rdecap esr B {esr}
.ends daubeta_decap

* The board around the macro: SUPPLY feeds VDD and Ld, SUPPLYO feeds VDDO, both the same rail in use
.subckt daubeta_board SUPPLY SUPPLYO GND SMA_IN SMA_OUT VDD VDDO VSS RFIN LDC RFOUT

* Input: Lg, then the bond wire to the pad
xlg SMA_IN rfin_board daubeta_lg
xbond_rfin rfin_board RFIN daubeta_bond
xpad_rfin RFIN VSS daubeta_pad

* Output: the pad and its bond wire to the 50 ohm line
xpad_rfout RFOUT VSS daubeta_pad
xbond_rfout RFOUT SMA_OUT daubeta_bond

* Load: the pad, its bond wire and Ld to the decoupled supply
xpad_ldc LDC VSS daubeta_pad
xbond_ldc LDC ldc_board daubeta_bond
xld ldc_board vdd_board daubeta_ld

* Supply feed and decoupling at VDD, VDDO and Ld
* Each rail is fed through a resistor and a GHz-band 0402 ferrite bead (220 ohm at 100 MHz, 600 ohm at 1 GHz, 0.7 ohm DC).
* The bead keeps 2.4 GHz ripple off the decoupled node whatever the mounted ESL of the 10 pF parts, and the resistor damps the bead against the 100 nF part.
rfeed SUPPLY feed {rfeed}
rbead_dc feed bead {bead_rdc}
lbead bead vdd_board {bead_l}
rbead bead vdd_board {bead_r}
cbead bead vdd_board {bead_c}

* VDD and Ld decoupling, one 0402 10 pF at the VDD bond and one at Ld's return
xdecap_vdd vdd_board GND daubeta_decap c={decap_c} esl={decap_esl} esr={decap_esr}
xdecap_ld vdd_board GND daubeta_decap c={decap_c} esl={decap_esl} esr={decap_esr}
xbulk_vdd vdd_board GND daubeta_decap c={bulk_c} esl={bulk_esl} esr={bulk_esr}
xbond_vdd vdd_board VDD daubeta_bond

* VDDO feed and decoupling, as VDD's
rfeedo SUPPLYO feedo {rfeed}
rbeado_dc feedo beado {bead_rdc}
lbeado beado vddo_board {bead_l}
rbeado beado vddo_board {bead_r}
cbeado beado vddo_board {bead_c}
xdecap_vddo vddo_board GND daubeta_decap c={decap_c} esl={decap_esl} esr={decap_esr}
xbulk_vddo vddo_board GND daubeta_decap c={bulk_c} esl={bulk_esl} esr={bulk_esr}
xbond_vddo vddo_board VDDO daubeta_bond

* Ground: four down bonds to the paddle
xbond_vss1 VSS GND daubeta_bond
xbond_vss2 VSS GND daubeta_bond
xbond_vss3 VSS GND daubeta_bond
xbond_vss4 VSS GND daubeta_bond
.ends daubeta_board
