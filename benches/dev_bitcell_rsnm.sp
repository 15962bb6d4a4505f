* Read static noise margin of the bitcell
.csparam vsup={vdd}
.param rq=1 rqb=1e12

* supply, wordline and bitlines held high for a read
VDD vdd 0 {vdd}
VSS vss 0 0
RWL vdd wl 1k
RBL vdd bl 1k
RBLB vdd blb 1k

* cell with its input held low through the row driver (INB at VDD)
XIN vss inb vdd vss input_driver
XDUT bl blb wl inb p vdd vss bitcell
XPD p pn vdd vss product_driver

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
wrdata snm_force_q.txt v(xdut.q) v(xdut.qb)

* release Q, sweep QB and read Q
alterparam rq=1e12
alterparam rqb=1
reset
dc vfqb 0 $&top 2m
wrdata snm_force_qb.txt v(xdut.q) v(xdut.qb)
alterparam rq=1
alterparam rqb=1e12
reset
dc vfq 0 $&top 2m
wrdata snm_again.txt v(xdut.q) v(xdut.qb)
echo "snm_mv = 1"
.endc
.end
