Quevix conversion gain at a set LO and RF level
.include netlist/quevix.spice

* LEVELS
* Nominal values for a run by hand; every row of signoff/sweeps/levels.toml
* sets both.
.param lo_vpp=0.4
.param rf_dbm=-30

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
* Peak differential EMF for rf_dbm available from 100 ohm, A = sqrt(8 R P).
Vrf rf_emf 0 dc 0 sin(0 {sqrt(8 * 100 * 1e-3 * pwr(10, rf_dbm / 10))} 2.45g)
Erfp rf_sp 0 rf_emf 0 0.5
Erfn rf_sn 0 rf_emf 0 -0.5
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50

* LO SOURCE
* lo_vpp is the peak-to-peak differential EMF behind 100 ohm.
Vlo lo_emf 0 dc 0 sin(0 {lo_vpp / 2} 2.448g)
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
