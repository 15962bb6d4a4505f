* One cell hold check
.csparam vsup={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
RWL wl 0 1k
RINB inb 0 1k
XC vdd vdd wl inb p vdd vss bitcell
.ic v(xc.q)={vdd} v(xc.qb)=0
.control
tran 10p 2n
print v(xc.q)[200] v(xc.qb)[200] v(p)[200] v(xc.np)[200]
op
print v(xc.q) v(xc.qb) v(p) v(xc.np) i(vdd)
.endc
.end
