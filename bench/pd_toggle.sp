Quevix power-down toggled three times with RF and LO running
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* POWER-DOWN
* Off for 1 us, then on for 4 us, three times, from a CMOS driver behind 1 kohm.
Vpd pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0
+ 4.5u 0 4.501u {vdd} 5.5u {vdd} 5.501u 0
+ 9.5u 0 9.501u {vdd} 10.5u {vdd} 10.501u 0)
Rpd pd_drive pd 1k

* RF SOURCE
Vrf rf_emf 0 dc 0 sin(0 28.28m 2.45g)
Erfp rf_sp 0 rf_emf 0 0.5
Erfn rf_sn 0 rf_emf 0 -0.5
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50

* LO SOURCE
Vlo lo_emf 0 dc 0 sin(0 0.2 2.448g)
Elop lo_sp 0 lo_emf 0 0.5
Elon lo_sn 0 lo_emf 0 -0.5
Rlop lo_sp lo_p 50
Rlon lo_sn lo_n 50

* MIXER
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n pd quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

.options method=gear reltol=1e-4
.control
save v(pd) v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 14.5u 0 5p
let pd = v(pd)
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata pd_toggle.txt pd v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) ibias
.endc
.end
