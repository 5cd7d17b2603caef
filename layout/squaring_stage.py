#!/usr/bin/env python3
from drawing import draw_stage


# Supply current at ff_hot, on the stage's own supply (bench/stage_dc.sp):
# every strap is drawn from it.
SQUARING_MA = 0.533


def squaring_stage():
    # The outputs carry the IF, where capacitance costs nothing, so the drain
    # channel is drawn wide for its resistance; the gates hang on the
    # interstage's large capacitors, so their tracks can be wide too.
    # matching: cross-coupled quad, M21 and M22 on one diagonal, M23 and M24 on the other
    rows = (["M21", "M23"], ["M24", "M22"])
    draw_stage("squaring_stage", rows, (["MT2"], ["MT2"]), ["R2P", "R2N"],
               channel_order=["out_p", "out_n"], drain_ports=["out_p", "out_n"],
               gate_order=["sum_p", "dif_p", "dif_n", "sum_n"],
               port_order=["sum_p", "sum_n", "dif_p", "dif_n"], stage_ma=SQUARING_MA,
               channel_min=0.80, gate_track=0.56, gate_vertical=1.12)


if __name__ == "__main__":
    squaring_stage()
