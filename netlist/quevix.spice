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

* Each group below holds only wiring inside its own cell, or routes that stay
* when the cell beside them is drawn. The summing and squaring stages are
* drawn, so their own wiring comes from their extracted netlists.

* WIRE LOADS INPUT PORTS
* Pins with the Metal5 bottom plates of the 50 um coupling capacitors (20 fF
* each), and the routes from their top plates to the array's gates
XCWrfp rf_p vss cparasitic c=40f
XCWrfn rf_n vss cparasitic c=40f
XCWlop lo_p vss cparasitic c=40f
XCWlon lo_n vss cparasitic c=40f
XCWxrp x_p vss cparasitic c=5f
XCWxrn x_n vss cparasitic c=5f
XCWyrp y_p vss cparasitic c=5f
XCWyrn y_n vss cparasitic c=5f

* WIRE LOADS INTERSTAGE
* Routes from the array's drain edge to the MIM top plates, and from the
* Metal5 bottom plates (about 5 fF each to substrate) to the quad gates
XCWs1rp s1_p vss cparasitic c=10f
XCWs1rn s1_n vss cparasitic c=10f
XCWd1rp d1_p vss cparasitic c=10f
XCWd1rn d1_n vss cparasitic c=10f
XCWsump sum_p vss cparasitic c=15f
XCWsumn sum_n vss cparasitic c=15f
XCWdifp dif_p vss cparasitic c=15f
XCWdifn dif_n vss cparasitic c=15f

* WIRE LOADS IF BUFFER
* Routes from the quad drains to the follower gates, and the outputs
XCWorp out_p vss cparasitic c=5f
XCWorn out_n vss cparasitic c=5f
XCWifp if_p vss cparasitic c=20f
XCWifn if_n vss cparasitic c=20f

* WIRE LOADS BIAS
XCWnbias nbias vss cparasitic c=40f
XCWvb1 vb1 vss cparasitic c=20f
XCWvb2 vb2 vss cparasitic c=20f
XCWpd pd vss cparasitic c=10f

.ends quevix
