Quevix quad mixing slope from DC points

* FIXTURES
* Only the squaring stage is the drawn cell under test; the bias and the
* follower load are extracted as well.
.include build/extracted/bias.merged.spice
.include build/extracted/if_buffer.merged.spice

* SUPPLY
Vdd vdd 0 {vdd}

* Four copies of the quad, each with its own bias and follower load, with
* sum = vx + vy and dif = vx - vy on the gates about vb2. vy is the LO
* amplitude at the quad gates (about 0.1 V), so compression at the LO peak is
* part of the figure.
.param vrf = 10m
.param vlo = 100m

.subckt quad_point vdd vss out_p out_n vx=0 vy=0
Xsq sum_p sum_n dif_p dif_n out_p out_n nbias vdd vss squaring_stage
Xbuf out_p out_n if_p if_n nbias vdd vss if_buffer
Xbias nbias vb1 vb2 vdd vss 0 bias
Rload if_p if_n 10k
Bsp sum_p vss v = v(vb2) + ({vx} + {vy}) / 2
Bsn sum_n vss v = v(vb2) - ({vx} + {vy}) / 2
Bdp dif_p vss v = v(vb2) + ({vx} - {vy}) / 2
Bdn dif_n vss v = v(vb2) - ({vx} - {vy}) / 2
.ends quad_point

Xpp vdd 0 out_pp_p out_pp_n quad_point vx={vrf} vy={vlo}
Xpn vdd 0 out_pn_p out_pn_n quad_point vx={vrf} vy={-vlo}
Xnp vdd 0 out_np_p out_np_n quad_point vx={-vrf} vy={vlo}
Xnn vdd 0 out_nn_p out_nn_n quad_point vx={-vrf} vy={-vlo}

* The control block cannot read .param values, so a source carries the
* divisor of the cross difference below.
Vspan span 0 {4 * vrf * vlo}

.options method=gear reltol=1e-4
.control
op
let ibias = @n.xpp.xbias.xmref.nsg13_lv_nmos[ids]
let bias_ua = ibias * 1e6
print bias_ua
let out_pp = v(out_pp_p) - v(out_pp_n)
let out_pn = v(out_pn_p) - v(out_pn_n)
let out_np = v(out_np_p) - v(out_np_n)
let out_nn = v(out_nn_p) - v(out_nn_n)

* Four-point cross difference over vrf and vlo. A swapped load or gate
* turns the slope negative.
let quad_slope = (out_pp - out_pn - out_np + out_nn) / v(span)
let quad_slope_db = db(quad_slope)

* BIAS WINDOW
if bias_ua < 25 | bias_ua > 100
  echo bias current outside 0.5 to 2 times its 50 uA design value
else
  print quad_slope quad_slope_db
end
.endc
.end
