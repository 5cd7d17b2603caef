Quevix DSB noise figure estimate at the LO peak and zero crossing
.include netlist/quevix.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RF SOURCE
* 28.3 mV peak differential EMF is -30 dBm available from 100 ohm.
Vrf rf_emf 0 dc 0 ac 1 sin(0 28.28m 2.45g)
Erfp rf_sp 0 rf_emf 0 0.5
Erfn rf_sn 0 rf_emf 0 -0.5
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50

* LO SOURCE
Vlo lo_emf 0 dc 0 ac 0 sin(0 0.2 2.448g)
Elop lo_sp 0 lo_emf 0 0.5
Elon lo_sn 0 lo_emf 0 -0.5
Rlop lo_sp lo_p 50
Rlon lo_sn lo_n 50

* MIXER
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

* FROZEN LO
* ngspice has no periodic noise, so the LO is held at one phase for each .noise.
* The coupling capacitors block a DC shift of the stage-1 drains, so both the
* LO gates and the quad gates reach their peak through DC currents into their
* bias resistors. The rppd flicker noise that these currents add stays below
* 0.1 % of the IF noise density.
Ilop 0 xdut.y_p dc 0
Ilon xdut.y_n 0 dc 0
Isump 0 xdut.sum_p dc 0
Isumn xdut.sum_n 0 dc 0
Idifp 0 xdut.dif_p dc 0
Idifn xdut.dif_n 0 dc 0

* RF-BAND PROBE
* Noise on sum and dif reaches the IF as the RF signal does, through their sum.
Eprobe probe 0 vol='v(xdut.sum_p)-v(xdut.sum_n)+v(xdut.dif_p)-v(xdut.dif_n)'

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* LO PEAK AT BOTH STAGES
* 0.2 V is the peak of the LO sine above. The LO at the quad gates lags the LO
* gates, so each stage is frozen at its own peak, as the zero run holds each at
* its own crossing, with the sign that it has against the LO gates.
alter vrf ac = 0
alter vlo ac = 1
ac lin 1 2.448g 2.448g
let lo_gates = v(xdut.y_p) - v(xdut.y_n)
let lo_sum = v(xdut.sum_p) - v(xdut.sum_n)
let lo_dif = v(xdut.dif_p) - v(xdut.dif_n)
let peak_gates = 0.2 * mag(lo_gates)
let polarity_sum = real(lo_sum / lo_gates)
let peak_sum = 0.2 * mag(lo_sum) * polarity_sum / abs(polarity_sum)
let polarity_dif = real(lo_dif / lo_gates)
let peak_dif = 0.2 * mag(lo_dif) * polarity_dif / abs(polarity_dif)
let lag = -180 / pi * ph(lo_sum / lo_gates)
set peak_gates = $&peak_gates
set peak_sum = $&peak_sum
set peak_dif = $&peak_dif
set lag_degrees = $&lag

* VOLTS PER AMP AT BOTH STAGES
* Each pair pushes and pulls the same current, so vb1 and vb2 carry none of it.
op
let rest_gates = v(xdut.y_p) - v(xdut.y_n)
let rest_sum = v(xdut.sum_p) - v(xdut.sum_n)
let rest_dif = v(xdut.dif_p) - v(xdut.dif_n)
set rest_gates = $&rest_gates
set rest_sum = $&rest_sum
set rest_dif = $&rest_dif
alter ilop dc = 1u
alter ilon dc = 1u
alter isump dc = 1u
alter isumn dc = 1u
alter idifp dc = 1u
alter idifn dc = 1u
op
let injection_gates = 1u * $peak_gates / (v(xdut.y_p) - v(xdut.y_n) - $rest_gates)
let injection_sum = 1u * $peak_sum / (v(xdut.sum_p) - v(xdut.sum_n) - $rest_sum)
let injection_dif = 1u * $peak_dif / (v(xdut.dif_p) - v(xdut.dif_n) - $rest_dif)
set injection_gates = $&injection_gates
set injection_sum = $&injection_sum
set injection_dif = $&injection_dif
alter vlo ac = 0
alter vrf ac = 1

* ZERO CROSSING
* Each noise run ends in its integrated plot, so the spectra are one plot back.
alter ilop dc = 0
alter ilon dc = 0
alter isump dc = 0
alter isumn dc = 0
alter idifp dc = 0
alter idifn dc = 0
noise v(probe) vrf lin 2 2.446g 2.450g
setplot previous
wrdata noise_front_zero.txt inoise_spectrum
noise v(if_p, if_n) vrf lin 2 1.9meg 2.1meg
setplot previous
wrdata noise_if_zero.txt onoise_spectrum

* PEAK
alter ilop dc = $injection_gates
alter ilon dc = $injection_gates
alter isump dc = $injection_sum
alter isumn dc = $injection_sum
alter idifp dc = $injection_dif
alter idifn dc = $injection_dif
op
let frozen_gates = v(xdut.y_p) - v(xdut.y_n) - $rest_gates
let frozen_sum = v(xdut.sum_p) - v(xdut.sum_n) - $rest_sum
let frozen_dif = v(xdut.dif_p) - v(xdut.dif_n) - $rest_dif
set frozen_gates = $&frozen_gates
set frozen_sum = $&frozen_sum
set frozen_dif = $&frozen_dif
echo frozen LO at the stage-1 gates $frozen_gates V against a peak of $peak_gates V
echo frozen LO at the quad gates sum $frozen_sum V against a peak of $peak_sum V
echo frozen LO at the quad gates dif $frozen_dif V against a peak of $peak_dif V
echo LO at the quad gates lags the stage-1 gates by $lag_degrees degrees

* FROZEN LEVELS
* Rows are the stage-1 gates, sum and dif; the first vector of a new plot is its scale.
setplot new
let peak = vector(3)
let peak[0] = $peak_gates
let peak[1] = $peak_sum
let peak[2] = $peak_dif
let frozen = vector(3)
let frozen[0] = $frozen_gates
let frozen[1] = $frozen_sum
let frozen[2] = $frozen_dif
wrdata noise_lo.txt frozen

noise v(probe) vrf lin 2 2.446g 2.450g
setplot previous
wrdata noise_front_peak.txt inoise_spectrum
noise v(if_p, if_n) vrf lin 2 1.9meg 2.1meg
setplot previous
wrdata noise_if_peak.txt onoise_spectrum

* CONVERSION FROM THE EMF
alter ilop dc = 0
alter ilon dc = 0
alter isump dc = 0
alter isumn dc = 0
alter idifp dc = 0
alter idifn dc = 0
save v(rf_emf) v(if_p) v(if_n) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 0.7u 0 5p
let rf_emf = v(rf_emf)
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
wrdata noise_conversion.txt rf_emf v(if_p) v(if_n) ibias
.endc
.end
