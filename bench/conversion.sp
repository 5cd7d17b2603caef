Quevix conversion gain and supply current
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
* 28.3 mV peak differential EMF is -30 dBm available from 100 ohm.
Vrf rf_emf 0 dc 0 sin(0 28.28m 2.45g)
Erfp rf_sp 0 rf_emf 0 0.5
Erfn rf_sn 0 rf_emf 0 -0.5
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50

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
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 0.7u 0 5p
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) ibias
.endc
.end
