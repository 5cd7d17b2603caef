Quevix IF follower sink margin with the LO applied, and follower gain at 2 MHz
.include netlist/quevix.spice

* FIXTURES
* Only the IF buffer is the drawn cell under test. The blocks around it are
* what the main configuration simulates, all drawn and extracted.
.include build/extracted/input_port.spice
.include build/extracted/summing_stage.merged.spice
.include build/extracted/interstage.spice
.include build/extracted/squaring_stage.merged.spice
.include build/extracted/bias.merged.spice

* SUPPLY
Vdd vdd 0 {vdd}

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
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

* IF TEST CURRENT
* A differential AC current into the quad's outputs, for the follower gain
* only; it carries no DC.
Iifp 0 xdut.out_p dc 0 ac 0.5u
Iifn 0 xdut.out_n dc 0 ac -0.5u

.options method=gear reltol=1e-4
.control
save @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
+ @n.xdut.xbuf.xm33.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm33.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuf.xm34.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm34.nsg13_lv_nmos[vdss]
+ v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n)
tran 5p 62n 0 5p
set wr_singlescale
set wr_vecnames
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
let margin_sink_p = @n.xdut.xbuf.xm33.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm33.nsg13_lv_nmos[vdss]
let margin_sink_n = @n.xdut.xbuf.xm34.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm34.nsg13_lv_nmos[vdss]
wrdata follower_sink.txt margin_sink_p margin_sink_n ibias

* The AC run takes its operating point without the LO.
ac lin 1 2meg 2meg
let follower_gain_db = db(v(if_p) - v(if_n)) - db(v(xdut.out_p) - v(xdut.out_n))
print follower_gain_db
.endc
.end
