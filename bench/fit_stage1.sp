Quevix model fit, stage-1 DC transfer of the RF and LO pairs

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias nbias vb1 vb2 vdd 0 0 bias

* STAGE 1 WITH ITS LOAD
Xsum x_p x_n y_p y_n s1_p s1_n d1_p d1_n nbias vdd 0 summing_stage
Xint s1_p s1_n d1_p d1_n vb2 sum_p sum_n dif_p dif_n 0 interstage
Xsq sum_p sum_n dif_p dif_n out_p out_n nbias vdd 0 squaring_stage
Xbuf out_p out_n if_p if_n nbias vdd 0 if_buffer
Rload if_p if_n 10k

* GATES ABOUT VB1
Vx vx 0 dc 0
Vy vy 0 dc 0
Bxp x_p 0 v = v(vb1) + v(vx) / 2
Bxn x_n 0 v = v(vb1) - v(vx) / 2
Byp y_p 0 v = v(vb1) + v(vy) / 2
Byn y_n 0 v = v(vb1) - v(vy) / 2

.control
set wr_singlescale
set wr_vecnames

op
let reference = @n.xbias.xmref.nsg13_lv_nmos[ids]
set reference = $&reference
setplot new
let point = vector(2)
let ibias = $reference * unitvec(2)
wrdata fit_stage1_bias.txt ibias

dc vy -400m 400m 5m
let sum = v(s1_p) - v(s1_n)
let dif = v(d1_p) - v(d1_n)
wrdata fit_stage1_lo.txt sum dif

dc vx -400m 400m 5m
let sum = v(s1_p) - v(s1_n)
let dif = v(d1_p) - v(d1_n)
wrdata fit_stage1_rf.txt sum dif
.endc
.end
