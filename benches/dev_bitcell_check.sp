* Write and product timing check of the bitcell
.csparam vsup={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0

* wordline through an inverter from a 1k source
VWLS wls 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
RWLS wls wli 1k
XWLD wli wl vdd vss input_driver
CWL wl 0 5f

* cell a written to 1 (BLB pulled low), cell b written to 0 (BL pulled low)
RBLA vdd bla 1k
RBLBA blba 0 300
CBLA bla 0 10f
CBLBA blba 0 10f
XA bla blba wl vdd pa vdd vss bitcell
RBLB vdd blbb 1k
RBLBB blb0 0 300
CBLB blb0 0 10f
CBLBB blbb 0 10f
XB blb0 blbb wl vdd pb vdd vss bitcell
.ic v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0

* product path: pre-driver, row driver, four cells holding 1, adder input
VIN ins 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd})
RIN ins ini 1k
XPRE ini inr vdd vss input_driver
XROW inr inb vdd vss input_driver
XR0 vdd vdd 0 inb p0 vdd vss bitcell
XR1 vdd vdd 0 inb p1 vdd vss bitcell
XR2 vdd vdd 0 inb p2 vdd vss bitcell
XR3 vdd vdd 0 inb p3 vdd vss bitcell
.ic v(xr0.q)={vdd} v(xr0.qb)=0 v(xr1.q)={vdd} v(xr1.qb)=0 v(xr2.q)={vdd} v(xr2.qb)=0 v(xr3.q)={vdd} v(xr3.qb)=0
XFA p0 vss vss s sn co con vdd vss full_adder
XPD p1 pn vdd vss product_driver
XFA2 pn vss vss s2 sn2 co2 con2 vdd vss full_adder

.control
save wl xa.q xb.q inr p0 p1 pn
tran 10p 8n
let half = vsup/2
let wa = 99e-9
let wb = 99e-9
let rise = 99e-9
let fall = 99e-9
meas tran wa trig v(wl) val=$&half rise=1 targ v(xa.q) val=$&half rise=1
meas tran wb trig v(wl) val=$&half rise=1 targ v(xb.q) val=$&half fall=1
meas tran rise trig v(inr) val=$&half rise=1 targ v(p0) val=$&half rise=1
meas tran fall trig v(inr) val=$&half fall=1 targ v(p0) val=$&half fall=1
let wmax = wa
if wb > wa
let wmax = wb
end
let pmax = rise
if fall > rise
let pmax = fall
end
let wns = wmax*1e9
let pns = pmax*1e9
echo "flip_ns = $&wns"
echo "access_ns = $&pns"
.endc
.end
