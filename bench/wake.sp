Quevix wake from power-down with RF and LO off
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* POWER-DOWN
* pd falls at 0.5 us with a 1 ns edge from a CMOS driver behind 1 kohm.
Vpd pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rpd pd_drive pd 1k

* RF AND LO OFF
Rrfp rf_p 0 50
Rrfn rf_n 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

* MIXER
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n pd quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

* RECORD
* A wake that never settles is reported with the record length after the
* fall, so the record must stay longer than the 20 us wake limit.
.options method=gear reltol=1e-4
.control
save v(pd) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] v(xdut.vb1) v(xdut.vb2)
+ v(xdut.x_p) v(xdut.x_n) v(xdut.y_p) v(xdut.y_n)
+ v(xdut.sum_p) v(xdut.sum_n) v(xdut.dif_p) v(xdut.dif_n)
+ v(xdut.xsum.ta) v(xdut.xsum.tb) v(xdut.xsum.tc) v(xdut.xsum.td) v(xdut.xsq.tq)
tran 10n 30u 0 20n
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]

* BIAS NODES
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let gate_x_p = v(xdut.x_p)
let gate_x_n = v(xdut.x_n)
let gate_y_p = v(xdut.y_p)
let gate_y_n = v(xdut.y_n)
let gate_sum_p = v(xdut.sum_p)
let gate_sum_n = v(xdut.sum_n)
let gate_dif_p = v(xdut.dif_p)
let gate_dif_n = v(xdut.dif_n)
let tail_a = v(xdut.xsum.ta)
let tail_b = v(xdut.xsum.tb)
let tail_c = v(xdut.xsum.tc)
let tail_d = v(xdut.xsum.td)
let tail_quad = v(xdut.xsq.tq)
wrdata wake.txt pd ibias vb1 vb2 gate_x_p gate_x_n gate_y_p gate_y_n gate_sum_p gate_sum_n gate_dif_p gate_dif_n tail_a tail_b tail_c tail_d tail_quad
.endc
.end
