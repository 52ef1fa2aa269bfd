* linear sensitivity of Vref (and of the amplifier's input difference) to each MOS gate: 1 mV in the
* series gate source of one device at a time ({DEVICES} is the list of those sources)
op
print v(vref)
print v(xdut.b)-v(xdut.a)
foreach dev {DEVICES}
  alter $dev dc=1m
  op
  print v(vref)
  print v(xdut.b)-v(xdut.a)
  alter $dev dc=0
end
