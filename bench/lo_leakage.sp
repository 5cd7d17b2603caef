Quevix LO leakage at the RF pins and IF DC, RF off
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE, OFF
Rrfp rf_p 0 50
Rrfn rf_n 0 50

* LO SOURCE
* 400 mVpp differential EMF behind 100 ohm.
Vlo lo_emf 0 dc 0 sin(0 0.2 2.448g)
Elop lo_sp 0 lo_emf 0 0.5
Elon lo_sn 0 lo_emf 0 -0.5
Rlop lo_sp lo_p 50
Rlon lo_sn lo_n 50

* MIXER
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

.options method=gear reltol=1e-4
.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 82n 0 5p
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata lo_leakage.txt v(rf_p) v(rf_n) v(if_p) v(if_n) ibias
.endc
.end
