Quevix standby current with pd high and the LO running
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* POWER-DOWN
* A CMOS driver behind 1 kohm holds pd at vdd.
Vpd pd_drive 0 {vdd}
Rpd pd_drive pd 1k

* RF SOURCE, OFF
Rrfp rf_p 0 50
Rrfn rf_n 0 50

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

* RECORD
* The mean is taken over whole LO periods, so the LO's displacement current
* through the junctions and plates drops out.
.options method=gear reltol=1e-4
.control
save i(vdd) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 30n 0 5p
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata standby.txt i(vdd) ibias
.endc
.end
