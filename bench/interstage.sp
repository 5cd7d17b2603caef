Quevix interstage transfer at 2.45 GHz from the stage-1 loads into the quad gates

* FIXTURES
* Only the interstage is the drawn cell under test. The extracted squaring
* stage loads it, biased by the extracted bias and loaded by the extracted IF
* buffer as in the mixer. Each input is driven through a resistor of the
* stage-1 load's own size, so that the figure counts what the interstage
* loads the stage-1 drains with as well as what reaches the quad gates.
.include build/extracted/squaring_stage.merged.spice
.include build/extracted/bias.merged.spice
.include build/extracted/if_buffer.merged.spice

* SUPPLY
Vdd vdd 0 {vdd}

* STAGE-1 SOURCES
* RF drives the s1 and d1 pairs alike, LO in opposite sense; vsrc sets the
* sense of the d1 pair (+1 for RF, -1 for LO).
Vac emf 0 dc 0 ac 1
Vsense sense 0 dc 1
Es1p s1_sp 0 emf 0 0.5
Es1n s1_sn 0 emf 0 -0.5
Bd1p d1_sp 0 v = 0.5 * v(emf) * v(sense)
Bd1n d1_sn 0 v = -0.5 * v(emf) * v(sense)
XR1A s1_sp s1_p vss rppd w=2u l=4.9u m=1 b=0
XR1B s1_sn s1_n vss rppd w=2u l=4.9u m=1 b=0
XR1C d1_sp d1_p vss rppd w=2u l=4.9u m=1 b=0
XR1D d1_sn d1_n vss rppd w=2u l=4.9u m=1 b=0
Vss vss 0 0

* BLOCKS
Xint s1_p s1_n d1_p d1_n vb2 sum_p sum_n dif_p dif_n vss interstage
Xsq sum_p sum_n dif_p dif_n out_p out_n nbias vdd vss squaring_stage
Xbuf out_p out_n if_p if_n nbias vdd vss if_buffer
Xbias nbias vb1 vb2 vdd vss 0 bias
Rload if_p if_n 10k
Cload if_p if_n 2p

* The figure is the mean over sum and dif and over both senses of the
* differential gate voltage against the source EMF, in dB; 0 dB would be a
* lossless coupling into an open gate.
.options method=gear reltol=1e-4
.control
op
let ibias = @n.xbias.xmref.nsg13_lv_nmos[ids] * 1e6
set bias_ua = $&ibias

ac lin 1 2.45g 2.45g
let rf_sum = db(v(sum_p) - v(sum_n))
let rf_dif = db(v(dif_p) - v(dif_n))
set rf_sum = $&rf_sum
set rf_dif = $&rf_dif

alter vsense dc = -1
op
ac lin 1 2.45g 2.45g
let lo_sum_db = db(v(sum_p) - v(sum_n))
let lo_dif_db = db(v(dif_p) - v(dif_n))
let rf_sum_db = $rf_sum
let rf_dif_db = $rf_dif
let interstage_db = (rf_sum_db + rf_dif_db + lo_sum_db + lo_dif_db) / 4
let bias_ua = $bias_ua
print bias_ua

* BIAS WINDOW
* A dead or runaway bias leaves the figure unprinted, which fails its row.
if bias_ua < 25 | bias_ua > 100
  echo bias current outside 0.5 to 2 times its 50 uA design value
else
  print rf_sum_db rf_dif_db lo_sum_db lo_dif_db interstage_db
end
.endc
.end
