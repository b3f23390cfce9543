* start the ring from the state its reset leaves, running
.ic v(xcore.xring.n5)=0 v(xcore.xring.n1)={vdd} v(xcore.xring.n2)=0 v(xcore.ninj)={vdd} v(xcore.xring.n4)=0
.ic v(xcore.xring.stop)=0
