op
keep vref = v(vref)
keep idd = -i(vdd)
keep va = v(xdut.a)
keep vb = v(xdut.b)
keep vpg = v(pg)
keep vid = v(xdut.b) - v(xdut.a)
