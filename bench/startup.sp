Quevix bias start-up from a supply ramp and from the zero-current state
.include netlist/quevix.spice

* RAMP START
Vramp vdd_ramp 0 pwl(0 0 10u {vdd})
Rrfpr rf_p_ramp 0 50
Rrfnr rf_n_ramp 0 50
Rlopr lo_p_ramp 0 50
Rlonr lo_n_ramp 0 50
Xramp vdd_ramp 0 rf_p_ramp rf_n_ramp lo_p_ramp lo_n_ramp if_p_ramp if_n_ramp 0 quevix
Rloadr if_p_ramp if_n_ramp 10k
Cloadr if_p_ramp if_n_ramp 2p

* ZERO-CURRENT START
Vzero vdd_zero 0 {vdd}
Rrfpz rf_p_zero 0 50
Rrfnz rf_n_zero 0 50
Rlopz lo_p_zero 0 50
Rlonz lo_n_zero 0 50
Xzero vdd_zero 0 rf_p_zero rf_n_zero lo_p_zero lo_n_zero if_p_zero if_n_zero 0 quevix
Rloadz if_p_zero if_n_zero 10k
Cloadz if_p_zero if_n_zero 2p

* ZERO-CURRENT STATE
* The pMOS gate line sits at vdd and every nMOS gate and the Rb node at vss.
* Nodes below a resistor load sit at vdd. A start from all nodes at 0 V would
* turn the pMOS mirror on hard and hide a dead start-up circuit.
.ic v(xzero.xbias.pg)={vdd} v(xzero.xbias.su)={vdd}
+ v(xzero.xbias.n1)=0 v(xzero.xbias.nrb)=0 v(xzero.nbias)=0
+ v(xzero.vb1)=0 v(xzero.xbias.s1r)=0 v(xzero.vb2)=0 v(xzero.xbias.s2r)=0
+ v(xzero.x_p)=0 v(xzero.x_n)=0 v(xzero.y_p)=0 v(xzero.y_n)=0
+ v(xzero.sum_p)=0 v(xzero.sum_n)=0 v(xzero.dif_p)=0 v(xzero.dif_n)=0
+ v(xzero.s1_p)={vdd} v(xzero.s1_n)={vdd} v(xzero.d1_p)={vdd} v(xzero.d1_n)={vdd}
+ v(xzero.out_p)={vdd} v(xzero.out_n)={vdd}

* RECORD
* A start that never settles is reported with the record length as its settle
* time, so the record must stay longer than the 20 us settle limit. A 1 Tohm
* shunt on every node (1 pA at the supply) keeps a reverse-biased junction
* that floats in a dead or half-started bias from stopping the transient: with
* the start-up gate on a wrong net, the ff_cold run stopped at 4.9 us with a
* time step too small in an isolated p-well's diode of the IF buffer.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save @n.xramp.xbias.xmref.nsg13_lv_nmos[ids] @n.xzero.xbias.xmref.nsg13_lv_nmos[ids]
tran 10n 30u 0 20n uic
set wr_singlescale
set wr_vecnames
let ibias = @n.xramp.xbias.xmref.nsg13_lv_nmos[ids]
wrdata startup_ramp.txt ibias
let ibias = @n.xzero.xbias.xmref.nsg13_lv_nmos[ids]
wrdata startup_zero.txt ibias
.endc
.end
