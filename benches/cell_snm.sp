* Read static noise margin of the drawn bitcell
.csparam vsup={vdd}
.param rq=1 rqb=1e12

* The configuration of the cell alone may simulate only drawn cells, so a kit
* inverter of about the input driver's size holds INB high, and another of about
* the product driver's size loads P.

* supply and open wordline
VDD vdd 0 {vdd}
VSS vss 0 0
RWL vdd wl 1k

* cell with its input held low through a row driver (INB at VDD)
* Both bitlines are tied to VDD, since a resistor would drop the read current and ease the disturb.
XIN inb vss vdd vss sg13g2_inv_1
XDUT vdd vdd wl inb p vdd vss bitcell
XPD pn p vdd vss sg13g2_inv_1

* force one storage node at a time through a switched resistor
VFQ fq 0 0
RFQ fq xdut.q {rq}
VFQB fqb 0 0
RFQB fqb xdut.qb {rqb}

.control
set wr_singlescale
set wr_vecnames
let top = vsup
save xdut.q xdut.qb

* sweep Q and read QB
dc vfq 0 $&top 2m
rusage time
wrdata snm_force_q.txt v(xdut.q) v(xdut.qb)

* release Q, sweep QB and read Q
alterparam rq=1e12
alterparam rqb=1
reset
dc vfqb 0 $&top 2m
rusage time
wrdata snm_force_qb.txt v(xdut.q) v(xdut.qb)
.endc
.end
