* clock4m benches: the reference of the block under test (xdut) steered to its running state for
* the operating point, included by the bench control files
.nodeset v(xdut.xref.pg)=0.6 v(xdut.xref.n1)=0.45 v(xdut.xref.pc)=0.35 v(xdut.xref.nc)=0.75 v(xdut.xref.tg)=0.68 v(xdut.xref.ga)=0.9 v(xdut.xref.sum)=0.7
