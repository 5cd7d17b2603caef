Quevix two-tone intermodulation at two input levels
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* LO SOURCE, SHARED
Vlo lo_emf 0 dc 0 sin(0 0.2 2.45g)
Elop lo_sp 0 lo_emf 0 0.5
Elon lo_sn 0 lo_emf 0 -0.5

* LOW LEVEL, -25 DBM PER TONE AVAILABLE
Vlow1 low_1 0 dc 0 sin(0 50.30m 2.452g)
Vlow2 low_emf low_1 dc 0 sin(0 50.30m 2.453g)
Elowp low_sp 0 low_emf 0 0.5
Elown low_sn 0 low_emf 0 -0.5
Rlowp low_sp rf_p_low 50
Rlown low_sn rf_n_low 50
Rlolp lo_sp lo_p_low 50
Rloln lo_sn lo_n_low 50
Xlow vdd 0 rf_p_low rf_n_low lo_p_low lo_n_low if_p_low if_n_low 0 quevix
Rloadl if_p_low if_n_low 10k
Cloadl if_p_low if_n_low 2p

* HIGH LEVEL, -19 DBM PER TONE AVAILABLE
Vhigh1 high_1 0 dc 0 sin(0 100.4m 2.452g)
Vhigh2 high_emf high_1 dc 0 sin(0 100.4m 2.453g)
Ehighp high_sp 0 high_emf 0 0.5
Ehighn high_sn 0 high_emf 0 -0.5
Rhighp high_sp rf_p_high 50
Rhighn high_sn rf_n_high 50
Rlohp lo_sp lo_p_high 50
Rlohn lo_sn lo_n_high 50
Xhigh vdd 0 rf_p_high rf_n_high lo_p_high lo_n_high if_p_high if_n_high 0 quevix
Rloadh if_p_high if_n_high 10k
Cloadh if_p_high if_n_high 2p

.options method=gear reltol=1e-4
.control
save v(if_p_low) v(if_n_low) v(if_p_high) v(if_n_high)
+ @n.xlow.xbias.xmref.nsg13_lv_nmos[ids] @n.xhigh.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 1.2u 0 5p
set wr_singlescale
set wr_vecnames
let if_p = v(if_p_low)
let if_n = v(if_n_low)
let ibias = @n.xlow.xbias.xmref.nsg13_lv_nmos[ids]
wrdata twotone_low.txt if_p if_n ibias
let if_p = v(if_p_high)
let if_n = v(if_n_high)
let ibias = @n.xhigh.xbias.xmref.nsg13_lv_nmos[ids]
wrdata twotone_high.txt if_p if_n ibias
.endc
.end
