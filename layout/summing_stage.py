#!/usr/bin/env python3
from drawing import GATE_PITCH, draw_stage


# Supply current at ff_hot, on the stage's own supply (bench/stage_dc.sp):
# every strap is drawn from it.
SUMMING_MA = 3.66

# Each fF on a stage-1 drain costs about 0.08 dB of gain. With the load spread
# along the channel, its east 45 % holds about 80 % of the resistance to the
# port, so only that part carries a Metal3 deck.
DECK_SHARE = 0.45

# Gate tracks of the summing stage's upper and lower rows, nearest the row
# first. Of all 576 pairs of orders, extracted one row at a time by
# layout/track_orders.py with the ports and tracks as now drawn, this pair
# puts nearly as much y_p as y_n beside each RF track (D = C(x_p,y_p) -
# C(x_p,y_n) - C(x_n,y_p) + C(x_n,y_n) = 0.05 fF, against 0.03 fF for the
# best) with 6.0 fF of RF-to-LO coupling in all, the least of the ten pairs
# with the smallest |D|, so that the LO reaches the RF pins in common mode.
# The LO tracks lie nearest both rows.
SUMMING_TRACKS = (["y_p", "y_n", "x_p", "x_n"], ["y_n", "y_p", "x_n", "x_p"])


def summing_stage():
    # matching: A B C D halves mirrored between the rows; C1 D2 and D1 C2 share drains
    row_1 = ["M11", "M13", "M15", "M18", "M17", "M16", "M14", "M12"]
    # matching: tails A B C D over D C B A
    tails = (["MTA", "MTB", "MTC", "MTD"], ["MTD", "MTC", "MTB", "MTA"])
    # matching: pair loads adjacent, stage-1 sum pair nearest the array
    loads = ["R1A", "R1B", "R1C", "R1D"]
    # LO against RF: the verticals and ports keep the RF pair and the LO pair
    # apart, with one more pitch between them, the LO ports north and the RF
    # ports on the tails' side; the rows' track orders are SUMMING_TRACKS.
    draw_stage("summing_stage", (row_1, row_1[::-1]), tails, loads,
               channel_order=["s1_p", "d1_p", "d1_n", "s1_n"], drain_ports=["s1_p", "s1_n", "d1_p", "d1_n"],
               gate_order=["x_p", "x_n", "y_n", "y_p"], track_orders=SUMMING_TRACKS, group_gap=GATE_PITCH,
               port_order=["y_p", "y_n", "x_n", "x_p"], stage_ma=SUMMING_MA, deck_share=DECK_SHARE)


if __name__ == "__main__":
    summing_stage()
