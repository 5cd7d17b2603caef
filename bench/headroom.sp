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
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

.options method=gear reltol=1e-4
.control
save v(vdd) v(xdut.vb1) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
+ @n.xdut.xbuf.xm33.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm33.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuf.xm34.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm34.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmta.nsg13_lv_nmos[vds] @n.xdut.xsum.xmta.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmtb.nsg13_lv_nmos[vds] @n.xdut.xsum.xmtb.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmtc.nsg13_lv_nmos[vds] @n.xdut.xsum.xmtc.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmtd.nsg13_lv_nmos[vds] @n.xdut.xsum.xmtd.nsg13_lv_nmos[vdss]
+ @n.xdut.xsq.xmt2.nsg13_lv_nmos[vds] @n.xdut.xsq.xmt2.nsg13_lv_nmos[vdss]
+ @n.xdut.xsq.xm21.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm21.nsg13_lv_nmos[vth]
+ @n.xdut.xsq.xm22.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm22.nsg13_lv_nmos[vth]
+ @n.xdut.xsq.xm23.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm23.nsg13_lv_nmos[vth]
+ @n.xdut.xsq.xm24.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm24.nsg13_lv_nmos[vth]
tran 5p 62n 0 5p

* SINKS
let margin_sink_p = @n.xdut.xbuf.xm33.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm33.nsg13_lv_nmos[vdss]
let margin_sink_n = @n.xdut.xbuf.xm34.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm34.nsg13_lv_nmos[vdss]
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata headroom_sink.txt margin_sink_p margin_sink_n ibias

* TAILS, VB1 AND QUAD OVERDRIVE
let margin_tail_a = @n.xdut.xsum.xmta.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmta.nsg13_lv_nmos[vdss]
let margin_tail_b = @n.xdut.xsum.xmtb.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmtb.nsg13_lv_nmos[vdss]
let margin_tail_c = @n.xdut.xsum.xmtc.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmtc.nsg13_lv_nmos[vdss]
let margin_tail_d = @n.xdut.xsum.xmtd.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmtd.nsg13_lv_nmos[vdss]
let margin_tail_quad = @n.xdut.xsq.xmt2.nsg13_lv_nmos[vds] - @n.xdut.xsq.xmt2.nsg13_lv_nmos[vdss]
let margin_vdd_vb1 = v(vdd) - v(xdut.vb1)
let margin_quad_vov_21 = @n.xdut.xsq.xm21.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm21.nsg13_lv_nmos[vth]
let margin_quad_vov_22 = @n.xdut.xsq.xm22.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm22.nsg13_lv_nmos[vth]
let margin_quad_vov_23 = @n.xdut.xsq.xm23.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm23.nsg13_lv_nmos[vth]
let margin_quad_vov_24 = @n.xdut.xsq.xm24.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm24.nsg13_lv_nmos[vth]
wrdata headroom_tail.txt margin_tail_a margin_tail_b margin_tail_c margin_tail_d margin_tail_quad ibias
wrdata headroom_vb1.txt margin_vdd_vb1 ibias
wrdata headroom_quad.txt margin_quad_vov_21 margin_quad_vov_22 margin_quad_vov_23 margin_quad_vov_24 ibias
.endc
.end
