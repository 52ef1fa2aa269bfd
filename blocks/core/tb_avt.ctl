op
keep vgn = v(gn)
keep vgp = v(vdd) - v(gp)
