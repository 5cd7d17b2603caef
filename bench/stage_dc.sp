Quevix drawn blocks at their operating point, each on its own supply

* FIXTURES
* No DC flows through the coupling networks, so the stage-1 gates sit at vb1
* and the quad gates at vb2, as in the mixer.
.include build/netlist/bias.spice
.include build/netlist/if_buffer.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vsum vdd_sum 0 {vdd}
Vsq vdd_sq 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* STAGES
Xbias nbias vb1 vb2 vdd 0 0 bias
Xsum vb1 vb1 vb1 vb1 s1_p s1_n d1_p d1_n nbias vdd_sum 0 summing_stage
Xsq vb2 vb2 vb2 vb2 out_p out_n nbias vdd_sq 0 squaring_stage
Xbuf out_p out_n if_p if_n nbias vdd_buf 0 if_buffer
Rload if_p if_n 10k

.options method=gear reltol=1e-4
.control
op
let bias_ua = @n.xbias.xmref.nsg13_lv_nmos[ids] * 1e6
let summing_supply_ma = -i(vsum) * 1e3
let squaring_supply_ma = -i(vsq) * 1e3
let buffer_supply_ma = -i(vbuf) * 1e3
let bias_supply_ma = -i(vdd) * 1e3
let s1_p_v = v(s1_p)
let out_p_v = v(out_p)
print bias_ua

* BIAS WINDOW
if bias_ua < 25 | bias_ua > 100
  echo bias current outside 0.5 to 2 times its 50 uA design value
else
  print summing_supply_ma squaring_supply_ma buffer_supply_ma bias_supply_ma s1_p_v out_p_v
end
.endc
.end
