* Quevix 2.45 GHz low-IF downconversion mixer, top level

.subckt quevix vdd vss rf_p rf_n lo_p lo_n if_p if_n

* INPUT PORTS
Xrf rf_p rf_n x_p x_n vb1 vss input_port
Xlo lo_p lo_n y_p y_n vb1 vss input_port

* MULTIPLIER
Xsum x_p x_n y_p y_n sum_p sum_n dif_p dif_n vb2 nbias vdd vss summing_stage
Xsq sum_p sum_n dif_p dif_n out_p out_n nbias vdd vss squaring_stage

* IF BUFFER
Xbuf out_p out_n if_p if_n nbias vdd vss if_buffer

* BIAS
Xbias nbias vb1 vb2 vdd vss bias

* WIRE LOADS INPUT PORTS
XCWrfp rf_p vss cparasitic c=20f
XCWrfn rf_n vss cparasitic c=20f
XCWlop lo_p vss cparasitic c=20f
XCWlon lo_n vss cparasitic c=20f

* WIRE LOADS SUMMING STAGE
* Each gate net crosses the common-centroid array to four fingers groups.
XCWxp x_p vss cparasitic c=15f
XCWxn x_n vss cparasitic c=15f
XCWyp y_p vss cparasitic c=15f
XCWyn y_n vss cparasitic c=15f
XCWsump sum_p vss cparasitic c=10f
XCWsumn sum_n vss cparasitic c=10f
XCWdifp dif_p vss cparasitic c=10f
XCWdifn dif_n vss cparasitic c=10f

* WIRE LOADS SQUARING STAGE
XCWoutp out_p vss cparasitic c=10f
XCWoutn out_n vss cparasitic c=10f

* WIRE LOADS IF BUFFER
XCWifp if_p vss cparasitic c=20f
XCWifn if_n vss cparasitic c=20f

* WIRE LOADS BIAS
XCWnbias nbias vss cparasitic c=40f
XCWvb1 vb1 vss cparasitic c=20f
XCWvb2 vb2 vss cparasitic c=20f

.ends quevix
