Quevix headroom with the LO applied
.include netlist/quevix.spice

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

.options method=gear reltol=1e-4
.control
save v(vdd) v(xdut.vb1) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
+ @n.xdut.xbuf.xm33.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm33.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuf.xm34.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm34.nsg13_lv_nmos[vdss]
tran 5p 62n 0 5p
set wr_singlescale
set wr_vecnames
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]

* SINKS
let margin_sink_p = @n.xdut.xbuf.xm33.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm33.nsg13_lv_nmos[vdss]
let margin_sink_n = @n.xdut.xbuf.xm34.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm34.nsg13_lv_nmos[vdss]
wrdata headroom_sink.txt margin_sink_p margin_sink_n ibias

* VB1
let margin_vdd_vb1 = v(vdd) - v(xdut.vb1)
wrdata headroom_vb1.txt margin_vdd_vb1 ibias
.endc
.end
