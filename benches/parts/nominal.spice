* Board parts at their values
.param lg=6.8n ld=13n rshunt=680 lg_scale=1 ld_scale=1 lg_q=10 ld_q=10 rfeed=10

* Supply feed and decoupling: the bead fitted to its 100 MHz and 1 GHz ratings, the 0402 capacitors as mounted
.param bead_r=600 bead_l=376n bead_c=0.05p bead_rdc=0.7 decap_c=10p decap_esl=0.5n decap_esr=0.2 bulk_c=100n bulk_esl=0.7n bulk_esr=0.05

* Bond wires: 1 mm of 25 um gold at a 100 um pad pitch, lengths and pitch in mm
.param bond_length=1 bond_radius=0.0125 bond_pitch=0.1 bond_coupled=1
