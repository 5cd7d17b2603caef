Quevix bias start-up from a 1 ms supply ramp
.include netlist/quevix.spice

* RAMP START
Vramp vdd 0 pwl(0 0 1m {vdd})
Rrfp rf_p 0 50
Rrfn rf_n 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50
Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 quevix
Rload if_p if_n 10k
Cload if_p if_n 2p

* RECORD
* The step is capped at 0.5 us so that a late start cannot hide between two
* points of the ramp.
.options method=gear reltol=1e-4
.control
save @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
tran 0.5u 1.05m 0 0.5u uic
let ibias = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
meas tran ibias_final avg ibias from=1.03m to=1.05m
let threshold = 0.9 * ibias_final
meas tran start_at when ibias=threshold cross=last
* A bias that tracks the ramp settles before the supply does, which counts
* as no delay after the ramp.
let start_us = start_at * 1e6
let lag = (start_at - 1m) * 1e6
let settle_after_ramp = (lag + abs(lag)) / 2
let final_ua = ibias_final * 1e6
print final_ua start_us settle_after_ramp
set wr_singlescale
set wr_vecnames
wrdata startup_slow.txt ibias
.endc
.end
