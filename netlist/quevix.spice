* Quevix 2.45 GHz low-IF downconversion mixer, top level

.subckt quevix vdd vss rf_p rf_n lo_p lo_n if_p if_n pd

* INPUT PORTS
Xrf rf_p rf_n x_p x_n vb1 vss input_port
Xlo lo_p lo_n y_p y_n vb1 vss input_port

* MULTIPLIER
Xsum x_p x_n y_p y_n s1_p s1_n d1_p d1_n nbias vdd vss summing_stage
Xint s1_p s1_n d1_p d1_n vb2 sum_p sum_n dif_p dif_n vss interstage
Xsq sum_p sum_n dif_p dif_n out_p out_n nbias vdd vss squaring_stage

* IF BUFFER
Xbuf out_p out_n if_p if_n nbias vdd vss if_buffer

* BIAS
Xbias nbias vb1 vb2 vdd vss pd bias

* WIRE LOADS
* Each block's loads come in two parts. The in-cell part is the wiring inside
* a block that is still a schematic; it leaves the top when that block is
* drawn, because the block's extracted netlist then carries it. Every block
* is drawn now, so only the between-cell parts are left: the straps that
* join two blocks in the macro. They stay until the macro itself is
* extracted.
*
* Between-cell straps are estimated as their planned length at 0.13 fF/um:
* a 0.4 um Metal2 strap has 0.077 fF/um by the kit's Magic rates (area and
* both edges), and the drawn stage-1 drain wiring came out at 1.7 times its
* earlier estimate (16.4 to 17.2 fF against 10 fF), so the rate is scaled
* by that factor. Lengths follow the macro's plan in doc/design_notes.rst:
* blocks side by side west to east, each facing the next with its ports.

* WIRE LOADS INPUT PORTS, BETWEEN CELLS
* pin straps on the macro's west edge, about 20 um
XCWRrfp rf_p vss cparasitic c=3f
XCWRrfn rf_n vss cparasitic c=3f
XCWRlop lo_p vss cparasitic c=3f
XCWRlon lo_n vss cparasitic c=3f
* from each port's outputs, half a port's height from the centre line, to
* the summing stage's gate ports: about 55 um
XCWRxp x_p vss cparasitic c=7f
XCWRxn x_n vss cparasitic c=7f
XCWRyp y_p vss cparasitic c=7f
XCWRyn y_n vss cparasitic c=7f

* WIRE LOADS INTERSTAGE, BETWEEN CELLS
* straps across the gaps between facing blocks, about 10 um each
XCWRs1p s1_p vss cparasitic c=2f
XCWRs1n s1_n vss cparasitic c=2f
XCWRd1p d1_p vss cparasitic c=2f
XCWRd1n d1_n vss cparasitic c=2f
XCWRsump sum_p vss cparasitic c=2f
XCWRsumn sum_n vss cparasitic c=2f
XCWRdifp dif_p vss cparasitic c=2f
XCWRdifn dif_n vss cparasitic c=2f

* WIRE LOADS IF BUFFER, BETWEEN CELLS
* from the quad's outputs across the gap, and the outputs to the east edge
XCWRop out_p vss cparasitic c=2f
XCWRon out_n vss cparasitic c=2f
XCWRifp if_p vss cparasitic c=10f
XCWRifn if_n vss cparasitic c=10f

* WIRE LOADS BIAS, BETWEEN CELLS
* nbias to every block along the macro, about 230 um; vb1 north to both
* input ports and vb2 to the interstage, about 110 um each; pd to the south
* edge
XCWRnbias nbias vss cparasitic c=30f
XCWRvb1 vb1 vss cparasitic c=15f
XCWRvb2 vb2 vss cparasitic c=15f
XCWRpd pd vss cparasitic c=5f

.ends quevix
