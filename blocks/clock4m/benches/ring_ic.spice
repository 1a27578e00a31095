* clock4m benches: the ring nodes of the block under test (xdut) held apart at the start, so the
* ring oscillates at once; included by the bench control files
.ic v(xdut.n0)=0 v(xdut.n1)=0.6 v(xdut.n2)=0 v(xdut.n3)=0.6 v(xdut.n4)=0
