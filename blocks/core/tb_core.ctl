* operating point with a retry ladder: the xhigh_po strings admit unphysical DC solutions (e.g. V(A) =
* -13864 V at ss 1.0 V 5 C) that the default gmin path can land in; a point that is still unphysical after
* the ladder is reported as such by the characterisation (never used as a figure)
op
if (v(xdut.a) < 0.3) | (v(xdut.a) > 1.0) | (v(vref) < 0.3) | (v(vref) > 0.75)
  option gminsteps=20
  op
end
if (v(xdut.a) < 0.3) | (v(xdut.a) > 1.0) | (v(vref) < 0.3) | (v(vref) > 0.75)
  option gmin=1e-15
  op
end
keep vref = v(vref)
keep idd = -i(vdd)
keep va = v(xdut.a)
keep vb = v(xdut.b)
keep vpg = v(pg)
keep vid = v(xdut.b) - v(xdut.a)
