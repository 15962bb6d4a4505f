* Bitcell write time on a loaded bitline pair
.csparam vsup={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0

* drive row select, wordline enable, write enable and data
* The wordline stays high 1.6 ns past its edge, so a flip up to 1.5 ns late is
* still seen and fails the 1 ns row. The precharge between the writes lasts
* 1 ns, three times what the bitlines took to return at ss.
VPA pas 0 {vdd}
VPB pbs 0 {vdd}
VWLEN wlens 0 pulse(0 {vdd} 0.3n 50p 50p 1.75n 3.3n)
VWEN wens 0 pulse(0 {vdd} 0.3n 50p 50p 1.75n 3.3n)
VPCH pchs 0 pulse(0 {vdd} 0.1n 50p 50p 2.15n 3.3n)
VD ds 0 pwl(0 {vdd} 2.35n {vdd} 2.4n 0)
RPA pas pa 1k
RPB pbs pb 1k
RWLEN wlens wlen 1k
RWEN wens wen 1k
RPCH pchs pchb 1k
RD ds d 1k

XWL pa pb wlen wl vdd vss wordline_driver
XPRE bl blb pchb vdd precharge
XWD d wen bl blb vdd vss write_driver

* hold the row inputs low, so every NOR output stays low
XIN vss inb vdd vss input_driver

* place the cell under test and its three row neighbours on their own bitlines
XDUT bl blb wl inb p0 vdd vss bitcell
XN1 bl1 blb1 wl inb pn1 vdd vss bitcell
XN2 bl2 blb2 wl inb pn2 vdd vss bitcell
XN3 bl3 blb3 wl inb pn3 vdd vss bitcell
XPRE1 bl1 blb1 pchb vdd precharge
XPRE2 bl2 blb2 pchb vdd precharge
XPRE3 bl3 blb3 pchb vdd precharge

* load the bitlines with fifteen unselected cells
XL1 bl blb vss inb pl1 vdd vss bitcell
XL2 bl blb vss inb pl2 vdd vss bitcell
XL3 bl blb vss inb pl3 vdd vss bitcell
XL4 bl blb vss inb pl4 vdd vss bitcell
XL5 bl blb vss inb pl5 vdd vss bitcell
XL6 bl blb vss inb pl6 vdd vss bitcell
XL7 bl blb vss inb pl7 vdd vss bitcell
XL8 bl blb vss inb pl8 vdd vss bitcell
XL9 bl blb vss inb pl9 vdd vss bitcell
XL10 bl blb vss inb pl10 vdd vss bitcell
XL11 bl blb vss inb pl11 vdd vss bitcell
XL12 bl blb vss inb pl12 vdd vss bitcell
XL13 bl blb vss inb pl13 vdd vss bitcell
XL14 bl blb vss inb pl14 vdd vss bitcell
XL15 bl blb vss inb pl15 vdd vss bitcell

* start the cell at 0 so the first write flips it to 1 and the second back to 0
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.ic v(xn1.q)=0 v(xn1.qb)={vdd} v(xn2.q)={vdd} v(xn2.qb)=0 v(xn3.q)=0 v(xn3.qb)={vdd}
.ic v(xl1.q)=0 v(xl1.qb)={vdd} v(xl2.q)=0 v(xl2.qb)={vdd} v(xl3.q)=0 v(xl3.qb)={vdd}
.ic v(xl4.q)=0 v(xl4.qb)={vdd} v(xl5.q)=0 v(xl5.qb)={vdd} v(xl6.q)=0 v(xl6.qb)={vdd}
.ic v(xl7.q)=0 v(xl7.qb)={vdd} v(xl8.q)=0 v(xl8.qb)={vdd} v(xl9.q)={vdd} v(xl9.qb)=0
.ic v(xl10.q)={vdd} v(xl10.qb)=0 v(xl11.q)={vdd} v(xl11.qb)=0 v(xl12.q)={vdd} v(xl12.qb)=0
.ic v(xl13.q)={vdd} v(xl13.qb)=0 v(xl14.q)={vdd} v(xl14.qb)=0 v(xl15.q)={vdd} v(xl15.qb)=0

* Steps of at most 20 ps took half the Newton iterations of 10 ps steps at ss
* and gave flip times 1 ps shorter, and 8 ps shorter on a flip slowed to 0.86 ns.
.tran 10p 5.45n 0 20p
.save v(wl) v(xdut.q) v(xdut.qb)

.control
run
rusage time
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup

* preset failing values, then time both writes from the wordline edge
let flip1 = 99e-9
let flip0 = 99e-9
let q1 = 0
let q0 = vsup
let split = v(xdut.q) - v(xdut.qb)
meas tran flip1 trig v(wl) val=$&half rise=1 targ split val=0 rise=1 td=0.1n
meas tran flip0 trig v(wl) val=$&half rise=2 targ split val=0 fall=1 td=3.4n
meas tran q1 find v(xdut.q) at=2.05n
meas tran q0 find v(xdut.q) at=5.35n

* fail a write that does not hold
if q1 < high
  let flip1 = 99e-9
end
if q0 > low
  let flip0 = 99e-9
end

let worst = flip1
if flip0 > flip1
  let worst = flip0
end
let flip_ns = worst*1e9
let write1_ns = flip1*1e9
let write0_ns = flip0*1e9
echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
echo "flip_ns = $&flip_ns"
.endc
.end
