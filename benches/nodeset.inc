* Starting guesses for the operating point of the driver instance xdut, around the output level
* vout0 that the deck sets: the supply-good logic has two stable states and the loops make the
* solver's own start unreliable. Guesses only: the solution is ngspice's.
.nodeset v(xdut.oi)={vout0} v(xdut.xo.r)={vout0} v(xdut.xo.rep)={vout0+0.6} v(xdut.xo.gh)={vout0+0.6} v(xdut.xo.xoc.gl)=0.65 v(xdut.xo.xoc.repl)=0.65 v(xdut.xo.hold)=0 v(xdut.xo.good)={vbuf} v(xdut.xo.xbias.g)={vbuf} v(xdut.xo.xbias.gd)={vbuf} v(xdut.xo.xbias.gdb)=0 v(xdut.xo.xbias.ge)=0
