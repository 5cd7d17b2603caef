Quevix input port differential return loss at 2.45 GHz into the stage-1 gates
.include netlist/quevix.spice

* FIXTURES
* Only the input port is the drawn cell under test. The blocks around it are
* what the main configuration simulates, all drawn and extracted.
.include build/extracted/summing_stage.merged.spice
.include build/extracted/interstage.spice
.include build/extracted/squaring_stage.merged.spice
.include build/extracted/bias.merged.spice
.include build/extracted/if_buffer.merged.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RF AND LO PORTS
* 100 ohm differential sources, the reference impedance of the return loss
Vrf rf_emf 0 dc 0 ac 0
Erfp rf_sp 0 rf_emf 0 0.5
Erfn rf_sn 0 rf_emf 0 -0.5
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50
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

* From a source of the reference impedance with a 1 V EMF, the reflection
* coefficient is twice the port voltage less one. Both ports are the same
* cell; the figure is the smaller of their return losses.
.options method=gear reltol=1e-4
.control
op
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] * 1e6
set bias_ua = $&ibias

alter vrf ac = 1
ac lin 1 2.45g 2.45g
let rl = -db(2 * (v(rf_p) - v(rf_n)) - 1)
set rf_rl = $&rl

alter vrf ac = 0
alter vlo ac = 1
ac lin 1 2.448g 2.448g
let lo_rl_db = -db(2 * (v(lo_p) - v(lo_n)) - 1)
let rf_rl_db = $rf_rl
let return_loss_db = rf_rl_db
if lo_rl_db < rf_rl_db
  let return_loss_db = lo_rl_db
end
let bias_ua = $bias_ua
print bias_ua

* BIAS WINDOW
* A dead or runaway bias leaves the figure unprinted, which fails its row.
if bias_ua < 25 | bias_ua > 100
  echo bias current outside 0.5 to 2 times its 50 uA design value
else
  print rf_rl_db lo_rl_db return_loss_db
end
.endc
.end
