Quevix model fit, small-signal paths of the whole mixer
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
Vrf rf_emf 0 dc 0 ac 0
Erfp rf_sp 0 rf_emf 0 0.5
Erfn rf_sn 0 rf_emf 0 -0.5
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50

* LO SOURCE
Vlo lo_emf 0 dc 0 ac 0
Elop lo_sp 0 lo_emf 0 0.5
Elon lo_sn 0 lo_emf 0 -0.5
Rlop lo_sp lo_p 50
Rlon lo_sn lo_n 50

* MIXER
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

* QUAD GATE INJECTION
* DC currents into the quad-gate bias resistors hold an LO level on the quad,
* since the coupling capacitors block any DC from stage 1; the AC part drives
* the RF pattern (sum and dif alike) for the output pole.
Isump 0 xdut.sum_p dc 0 ac 0
Isumn xdut.sum_n 0 dc 0 ac 0
Idifp 0 xdut.dif_p dc 0 ac 0
Idifn 0 xdut.dif_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let reference = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set reference = $&reference
setplot new
let point = vector(2)
let ibias = $reference * unitvec(2)
wrdata fit_ac_bias.txt ibias

* RF PATH
alter vrf ac = 1
ac lin 3 2.45g 2.47g
let pins = mag(v(rf_p) - v(rf_n))
let gates = mag(v(xdut.x_p) - v(xdut.x_n))
let sum = mag(v(xdut.sum_p) - v(xdut.sum_n))
let dif = mag(v(xdut.dif_p) - v(xdut.dif_n))
wrdata fit_ac_rf.txt pins gates sum dif

* LO PATH
alter vrf ac = 0
alter vlo ac = 1
ac lin 3 2.448g 2.468g
let pins = mag(v(lo_p) - v(lo_n))
let gates = mag(v(xdut.y_p) - v(xdut.y_n))
let sum = mag(v(xdut.sum_p) - v(xdut.sum_n))
let dif = mag(v(xdut.dif_p) - v(xdut.dif_n))
wrdata fit_ac_lo.txt pins gates sum dif

* OUTPUT POLE
* The sum side is held 2 uA apart and the dif side 2 uA the other way, about
* half the LO peak, since a quad with no LO level converts nothing.
alter vlo ac = 0
alter isump dc = 2u
alter isumn dc = 2u
alter idifp dc = -2u
alter idifn dc = 2u
alter isump ac = 1u
alter isumn ac = 1u
alter idifp ac = 1u
alter idifn ac = -1u
ac dec 20 100k 10g
let rf = (v(xdut.sum_p) - v(xdut.sum_n) + v(xdut.dif_p) - v(xdut.dif_n)) / 2
let response = mag((v(if_p) - v(if_n)) / rf)
wrdata fit_ac_pole.txt response
.endc
.end
