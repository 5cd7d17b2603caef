Quevix bias cell alone, reference current after a start from the zero-current state
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS CELL
Xbias nbias vb1 vb2 vdd 0 0 bias

* LOADS OF THE TOP
* Capacitance that the top hangs on each line at tt, from an AC run of the
* whole top less the bias cell's own: the tail and sink gates on nbias, the
* input-port MIMs on vb1 and the interstage network on vb2. The vb1 and vb2
* loads sit behind 5 to 20 kohm in the top, so lumped here they load the
* replicas a little harder.
Cnbias nbias 0 1.84p
Cvb1 vb1 0 15.3p
Cvb2 vb2 0 3.9p

* ZERO-CURRENT STATE
* The pMOS gate line sits at vdd and every nMOS gate and the Rb node at vss,
* as in the start-up bench.
.ic v(xbias.pg)={vdd} v(xbias.su)={vdd} v(xbias.n1)=0 v(xbias.nrb)=0
+ v(nbias)=0 v(vb1)=0 v(xbias.s1r)=0 v(vb2)=0 v(xbias.s2r)=0

* RECORD
* A failed operating point turns silently into a transient one, so the
* current comes from a transient started in the zero-current state.
.options method=gear reltol=1e-4
.control
save @n.xbias.xmref.nsg13_lv_nmos[ids]
tran 5n 5u 0 20n uic
let ibias = @n.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata bias.txt ibias
.endc
.end
