* linear sensitivity of Vref (and of the amplifier's input difference) to each MOS gate: 1 mV in the
* series gate source of one device at a time ({DEVICES} is the list of those sources)
* operating point with a retry ladder: the xhigh_po strings admit unphysical DC solutions (e.g. V(A) =
* -13864 V at ss 1.0 V 5 C) that the default gmin path can land in; a point that is still unphysical after
* the ladder is reported as such by the characterisation (never used as a figure)
op
if (v(xdut.a) < 0.3) | (v(xdut.a) > 1.0) | (v(vref) < 0.3) | (v(vref) > 0.75)
  option gminsteps=20
  op
end
print v(vref)
print v(xdut.b)-v(xdut.a)
foreach dev {DEVICES}
  alter $dev dc=1m
  op
  print v(vref)
  print v(xdut.b)-v(xdut.a)
  alter $dev dc=0
end
