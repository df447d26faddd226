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

* Ld, from LDC to ground; 13 nH with the wire centres the output peak near 2.4 GHz against the load shunt
.subckt daubeta_ld A B
xl A B daubeta_inductor l={ld*ld_scale} q={ld_q}
.ends daubeta_ld

* Bond pad, lumped
.subckt daubeta_pad PAD VSS
cpad PAD VSS 100f
.ends daubeta_pad

* Package: every bond wire of the macro in the datasheet's pad order, three pads a side
*   west (input)   VSS   RFIN   VSS
*   north          VSS   PD     VSS
*   east (output)  VSSO  RFOUT  VSSO
*   south          VDDO  LDC    VDD
* Wires on one side run parallel at bond_pitch and couple as parallel filaments, M = 0.2 l (ln(2l/d) - 1 + d/l) nH
* with l and d in mm; wires on different sides meet at right angles and do not couple. PD carries no current,
* so its wire is left out. Every wire runs from the board to the die, so a positive k aids.
* VSSO is the buffer's own ground return. bond_coupled = 0 gives the same wires uncoupled, and 0.2 ohm is
* each wire's skin loss at 2.4 GHz.
.subckt daubeta_package GND RFIN_BOARD LDC_BOARD RFOUT_BOARD VDD_BOARD VDDO_BOARD VSS VSSO RFIN LDC RFOUT VDD VDDO
.param lwire = {0.2n*bond_length*(ln(2*bond_length/bond_radius) - 0.75)}
.param k1 = {bond_coupled*0.2n*bond_length*(ln(2*bond_length/bond_pitch) - 1 + bond_pitch/bond_length)/lwire}
.param k2 = {bond_coupled*0.2n*bond_length*(ln(bond_length/bond_pitch) - 1 + 2*bond_pitch/bond_length)/lwire}

* West, the input's ground-signal-ground
lwest1 GND west1 {lwire}
lrfin RFIN_BOARD rfin_wire {lwire}
lwest3 GND west3 {lwire}
rwest1 west1 VSS 0.2
rrfin rfin_wire RFIN 0.2
rwest3 west3 VSS 0.2
kwest1 lwest1 lrfin {k1}
kwest2 lrfin lwest3 {k1}
kwest3 lwest1 lwest3 {k2}

* North, two grounds either side of PD
lnorth1 GND north1 {lwire}
lnorth3 GND north3 {lwire}
rnorth1 north1 VSS 0.2
rnorth3 north3 VSS 0.2
knorth lnorth1 lnorth3 {k2}

* East, the output's ground-signal-ground
least1 GND east1 {lwire}
lrfout RFOUT_BOARD rfout_wire {lwire}
least3 GND east3 {lwire}
reast1 east1 VSSO 0.2
rrfout rfout_wire RFOUT 0.2
reast3 east3 VSSO 0.2
keast1 least1 lrfout {k1}
keast2 lrfout least3 {k1}
keast3 least1 least3 {k2}

* South, the load between the two supplies
lvddo VDDO_BOARD vddo_wire {lwire}
lldc LDC_BOARD ldc_wire {lwire}
lvdd VDD_BOARD vdd_wire {lwire}
rvddo vddo_wire VDDO 0.2
rldc ldc_wire LDC 0.2
rvdd vdd_wire VDD 0.2
ksouth1 lvddo lldc {k1}
ksouth2 lldc lvdd {k1}
ksouth3 lvddo lvdd {k2}
.ends daubeta_package

* Decoupling capacitor with its mounted ESL and ESR
.subckt daubeta_decap A B c=10p esl=0.5n esr=0.2
cdecap A mid {c}
ldecap mid esr {esl}
rdecap esr B {esr}
.ends daubeta_decap

* The board around the macro: SUPPLY feeds VDD, SUPPLYO feeds VDDO, both the same rail in use
.subckt daubeta_board SUPPLY SUPPLYO GND SMA_IN SMA_OUT VDD VDDO VSS VSSO RFIN LDC RFOUT

* Bond wires
xpackage GND rfin_board ldc_board SMA_OUT vdd_board vddo_board VSS VSSO RFIN LDC RFOUT VDD VDDO daubeta_package

* Input: Lg ahead of the bond wire, the pad on the die
xlg SMA_IN rfin_board daubeta_lg
xpad_rfin RFIN VSS daubeta_pad

* Output: the pad, its bond wire to the 50 ohm line
xpad_rfout RFOUT VSSO daubeta_pad

* Load: the pad, its bond wire, then Ld and the load shunt to ground
* The shunt is a 1% thin-film part, so it does not follow the die's poly sheet. It holds the tank's Q low,
* which keeps 5% inductors from moving S21 much and the loop stable on the bond wires.
xpad_ldc LDC VSS daubeta_pad
xld ldc_board GND daubeta_ld
rshunt ldc_board GND {rshunt}

* Supply feed and decoupling at VDD and VDDO
* Each rail is fed through a resistor and a GHz-band 0402 ferrite bead (220 ohm at 100 MHz, 600 ohm at 1 GHz, 0.7 ohm DC).
* The bead keeps 2.4 GHz ripple off the decoupled node whatever the mounted ESL of the 10 pF parts, and the resistor damps the bead against the 100 nF part.
rfeed SUPPLY feed {rfeed}
rbead_dc feed bead {bead_rdc}
lbead bead vdd_board {bead_l}
rbead bead vdd_board {bead_r}
cbead bead vdd_board {bead_c}

* VDD decoupling, an 0402 10 pF at the VDD bond and the bulk part
xdecap_vdd vdd_board GND daubeta_decap c={decap_c} esl={decap_esl} esr={decap_esr}
xbulk_vdd vdd_board GND daubeta_decap c={bulk_c} esl={bulk_esl} esr={bulk_esr}

* VDDO feed and decoupling, as VDD's
rfeedo SUPPLYO feedo {rfeed}
rbeado_dc feedo beado {bead_rdc}
lbeado beado vddo_board {bead_l}
rbeado beado vddo_board {bead_r}
cbeado beado vddo_board {bead_c}
xdecap_vddo vddo_board GND daubeta_decap c={decap_c} esl={decap_esl} esr={decap_esr}
xbulk_vddo vddo_board GND daubeta_decap c={bulk_c} esl={bulk_esl} esr={bulk_esr}
.ends daubeta_board
