Quevix stage-1 gain at 2.45 GHz into the interstage network
.include netlist/quevix.spice

* FIXTURES
* Only the summing stage is the drawn cell under test. The cells around it
* load and bias it as the main configuration simulates them, all drawn and
* extracted.
.include build/extracted/input_port.spice
.include build/extracted/interstage.spice
.include build/extracted/squaring_stage.merged.spice
.include build/extracted/bias.merged.spice
.include build/extracted/if_buffer.merged.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RF AND LO SOURCES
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

* Both inputs pass stage 1, so the conversion gain goes with the product of
* the two gains, and the figure is their mean in dB.
.options method=gear reltol=1e-4
.control
op
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] * 1e6
set bias_ua = $&ibias
let tail_a_ua = @n.xdut.xsum.xmta.nsg13_lv_nmos[ids] * 1e6
print tail_a_ua

alter vrf ac = 1
ac lin 1 2.45g 2.45g
let rf_sum = db(v(xdut.s1_p) - v(xdut.s1_n)) - db(v(xdut.x_p) - v(xdut.x_n))
let rf_dif = db(v(xdut.d1_p) - v(xdut.d1_n)) - db(v(xdut.x_p) - v(xdut.x_n))
set rf_sum = $&rf_sum
set rf_dif = $&rf_dif

alter vrf ac = 0
alter vlo ac = 1
ac lin 1 2.448g 2.448g
let stage1_lo_db = db(v(xdut.s1_p) - v(xdut.s1_n)) - db(v(xdut.y_p) - v(xdut.y_n))
let stage1_lo_dif_db = db(v(xdut.d1_p) - v(xdut.d1_n)) - db(v(xdut.y_p) - v(xdut.y_n))
let stage1_rf_db = $rf_sum
let stage1_rf_dif_db = $rf_dif
let stage1_gain_db = (stage1_rf_db + stage1_rf_dif_db + stage1_lo_db + stage1_lo_dif_db) / 4
let bias_ua = $bias_ua
print bias_ua

* BIAS WINDOW
* A dead or runaway bias leaves the figure unprinted, which fails its row.
if bias_ua < 25 | bias_ua > 100
  echo bias current outside 0.5 to 2 times its 50 uA design value
else
  print stage1_rf_db stage1_rf_dif_db stage1_lo_db stage1_lo_dif_db stage1_gain_db
end
.endc
.end
