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
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n quevix

* IF LOAD
Rload if_p if_n 10k
Cload if_p if_n 2p

* FROZEN LO
* ngspice has no periodic noise, so the LO is held at one phase for each .noise.
* The LO gates reach their peak through DC currents into their bias resistors.
Ilop 0 xdut.y_p dc 0
Ilon xdut.y_n 0 dc 0

* RF-BAND PROBE
* Noise on sum and dif reaches the IF as the RF signal does, through their sum.
Eprobe probe 0 vol='v(xdut.sum_p)-v(xdut.sum_n)+v(xdut.dif_p)-v(xdut.dif_n)'

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* LO PEAK AT THE GATES
* 0.2 V is the peak of the LO sine above
alter vrf ac = 0
alter vlo ac = 1
ac lin 1 2.448g 2.448g
let lo_peak = 0.2 * vm(xdut.y_p, xdut.y_n)
set lo_peak_volts = $&lo_peak

* CURRENT PER VOLT AT THE GATES
op
let rest = v(xdut.y_p) - v(xdut.y_n)
set rest_volts = $&rest
alter ilop dc = 1u
alter ilon dc = 1u
op
let step = v(xdut.y_p) - v(xdut.y_n) - $rest_volts
let injection = 1u * $lo_peak_volts / step
set injection_amps = $&injection
alter vlo ac = 0
alter vrf ac = 1

* ZERO CROSSING
* Each noise run ends in its integrated plot, so the spectra are one plot back.
alter ilop dc = 0
alter ilon dc = 0
noise v(probe) vrf lin 2 2.446g 2.450g
setplot previous
wrdata noise_front_zero.txt inoise_spectrum
noise v(if_p, if_n) vrf lin 2 1.9meg 2.1meg
setplot previous
wrdata noise_if_zero.txt onoise_spectrum

* PEAK
alter ilop dc = $injection_amps
alter ilon dc = $injection_amps
op
let lo_gates = v(xdut.y_p) - v(xdut.y_n)
echo frozen LO at the gates $&lo_gates V, LO peak $lo_peak_volts V
noise v(probe) vrf lin 2 2.446g 2.450g
setplot previous
wrdata noise_front_peak.txt inoise_spectrum
noise v(if_p, if_n) vrf lin 2 1.9meg 2.1meg
setplot previous
wrdata noise_if_peak.txt onoise_spectrum

* CONVERSION FROM THE EMF
alter ilop dc = 0
alter ilon dc = 0
save v(rf_emf) v(if_p) v(if_n) @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 5p 0.7u 0 5p
let rf_emf = v(rf_emf)
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
wrdata noise_conversion.txt rf_emf v(if_p) v(if_n) ibias
.endc
.end
