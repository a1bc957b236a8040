* RUN STATE
* the filter's timer in its run state, the buffer's nodes near 0.75 V: an operating point
* from nothing can land in the hold state or fail to converge with them
* logic highs at 1.6 V, under the lowest supply: a starting guess only
.nodeset v(xdut.xfilt.hold)=0 v(xdut.xfilt.holdb)=1.6 v(xdut.xfilt.t)=0 v(xdut.xfilt.tq)=1.6
.nodeset v(xdut.xfilt.sq)=1.6 v(xdut.xfilt.ss)=0 v(xdut.xfilt.rstb)=1.6
.nodeset v(xdut.xfilt.fn)=0.75 v(xdut.inb)=0.75 v(vrefbuf)=0.75
