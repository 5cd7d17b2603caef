Quevix model fit, DC transfer of the quad and the IF follower

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias nbias vb1 vb2 vdd 0 0 bias

* QUAD WITH ITS LOAD
Xsq sum_p sum_n dif_p dif_n out_p out_n nbias vdd 0 squaring_stage
Xbuf out_p out_n if_p if_n nbias vdd 0 if_buffer
Rload if_p if_n 10k

* GATES ABOUT VB2
* vu is the RF part of sum and dif, vv the LO part, as stage 1 delivers them.
Vu vu 0 dc 0
Vv vv 0 dc 0
Bsp sum_p 0 v = v(vb2) + (v(vu) + v(vv)) / 2
Bsn sum_n 0 v = v(vb2) - (v(vu) + v(vv)) / 2
Bdp dif_p 0 v = v(vb2) + (v(vu) - v(vv)) / 2
Bdn dif_n 0 v = v(vb2) - (v(vu) - v(vv)) / 2

.control
set wr_singlescale
set wr_vecnames

op
let reference = @n.xbias.xmref.nsg13_lv_nmos[ids]
set reference = $&reference
setplot new
let point = vector(2)
let ibias = $reference * unitvec(2)
wrdata fit_quad_bias.txt ibias

* The LO level of each point rides along as v(vv), because wrdata writes only
* the inner sweep as its scale.
dc vu -120m 120m 10m vv -400m 400m 5m
let lo = v(vv)
let quad = v(out_p) - v(out_n)
let follower = v(if_p) - v(if_n)
wrdata fit_quad.txt lo quad follower
.endc
.end
