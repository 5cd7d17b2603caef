Quevix stage-1 and quad margins with the LO applied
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
* The merged extracted netlists keep the schematic's device names, so these
* probes read the same devices whether a block is drawn or not.
.control
save @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
+ @n.xdut.xsum.xmta.nsg13_lv_nmos[vds] @n.xdut.xsum.xmta.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmtb.nsg13_lv_nmos[vds] @n.xdut.xsum.xmtb.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmtc.nsg13_lv_nmos[vds] @n.xdut.xsum.xmtc.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xmtd.nsg13_lv_nmos[vds] @n.xdut.xsum.xmtd.nsg13_lv_nmos[vdss]
+ @n.xdut.xsq.xmt2.nsg13_lv_nmos[vds] @n.xdut.xsq.xmt2.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm11.nsg13_lv_nmos[vds] @n.xdut.xsum.xm11.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm12.nsg13_lv_nmos[vds] @n.xdut.xsum.xm12.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm13.nsg13_lv_nmos[vds] @n.xdut.xsum.xm13.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm14.nsg13_lv_nmos[vds] @n.xdut.xsum.xm14.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm15.nsg13_lv_nmos[vds] @n.xdut.xsum.xm15.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm16.nsg13_lv_nmos[vds] @n.xdut.xsum.xm16.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm17.nsg13_lv_nmos[vds] @n.xdut.xsum.xm17.nsg13_lv_nmos[vdss]
+ @n.xdut.xsum.xm18.nsg13_lv_nmos[vds] @n.xdut.xsum.xm18.nsg13_lv_nmos[vdss]
+ @n.xdut.xsq.xm21.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm21.nsg13_lv_nmos[vth]
+ @n.xdut.xsq.xm22.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm22.nsg13_lv_nmos[vth]
+ @n.xdut.xsq.xm23.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm23.nsg13_lv_nmos[vth]
+ @n.xdut.xsq.xm24.nsg13_lv_nmos[vgs] @n.xdut.xsq.xm24.nsg13_lv_nmos[vth]
tran 5p 62n 0 5p
set wr_singlescale
set wr_vecnames
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]

* TAILS
let margin_tail_a = @n.xdut.xsum.xmta.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmta.nsg13_lv_nmos[vdss]
let margin_tail_b = @n.xdut.xsum.xmtb.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmtb.nsg13_lv_nmos[vdss]
let margin_tail_c = @n.xdut.xsum.xmtc.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmtc.nsg13_lv_nmos[vdss]
let margin_tail_d = @n.xdut.xsum.xmtd.nsg13_lv_nmos[vds] - @n.xdut.xsum.xmtd.nsg13_lv_nmos[vdss]
let margin_tail_quad = @n.xdut.xsq.xmt2.nsg13_lv_nmos[vds] - @n.xdut.xsq.xmt2.nsg13_lv_nmos[vdss]
wrdata margins_tail.txt margin_tail_a margin_tail_b margin_tail_c margin_tail_d margin_tail_quad ibias

* STAGE-1 PAIRS
let margin_pair_11 = @n.xdut.xsum.xm11.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm11.nsg13_lv_nmos[vdss]
let margin_pair_12 = @n.xdut.xsum.xm12.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm12.nsg13_lv_nmos[vdss]
let margin_pair_13 = @n.xdut.xsum.xm13.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm13.nsg13_lv_nmos[vdss]
let margin_pair_14 = @n.xdut.xsum.xm14.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm14.nsg13_lv_nmos[vdss]
let margin_pair_15 = @n.xdut.xsum.xm15.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm15.nsg13_lv_nmos[vdss]
let margin_pair_16 = @n.xdut.xsum.xm16.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm16.nsg13_lv_nmos[vdss]
let margin_pair_17 = @n.xdut.xsum.xm17.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm17.nsg13_lv_nmos[vdss]
let margin_pair_18 = @n.xdut.xsum.xm18.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm18.nsg13_lv_nmos[vdss]
wrdata margins_pair.txt margin_pair_11 margin_pair_12 margin_pair_13 margin_pair_14 margin_pair_15 margin_pair_16 margin_pair_17 margin_pair_18 ibias

* QUAD OVERDRIVE
let margin_quad_vov_21 = @n.xdut.xsq.xm21.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm21.nsg13_lv_nmos[vth]
let margin_quad_vov_22 = @n.xdut.xsq.xm22.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm22.nsg13_lv_nmos[vth]
let margin_quad_vov_23 = @n.xdut.xsq.xm23.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm23.nsg13_lv_nmos[vth]
let margin_quad_vov_24 = @n.xdut.xsq.xm24.nsg13_lv_nmos[vgs] - @n.xdut.xsq.xm24.nsg13_lv_nmos[vth]
wrdata margins_quad.txt margin_quad_vov_21 margin_quad_vov_22 margin_quad_vov_23 margin_quad_vov_24 ibias
.endc
.end
