* operating point with a retry ladder: the xhigh_po strings admit unphysical DC solutions (e.g. V(A) =
* -13864 V at ss 1.0 V 5 C) that the default gmin path can land in; a point that is still unphysical after
* the ladder is reported as such by the characterisation (never used as a figure)
op
if (v(a) < 0.3) | (v(a) > 1.0) | (v(vref) < 0.3) | (v(vref) > 0.75)
  option gminsteps=20
  op
end
keep vref_op = v(vref)
keep va_op = v(a)
* PSRR: VDD ac=1, so v(vref) is the supply-to-Vref transfer.  20 points per decade: the rows read it at 1 Hz and
* 1 MHz (both on the grid), the information entry takes its lowest PSRR over 1 Hz..10 MHz from the whole curve
* (psg, written out per point; a supply-gain peak between the rows' two frequencies is found there)
alter vdd ac=1
ac dec 20 1 100meg
meas ac sg_dc find vdb(vref) at=1
meas ac sg_1meg find vdb(vref) at=1meg
keep psrr_dc = -sg_dc
keep psrr_1meg = -sg_1meg
let psg = v(vref)
set sp = "$curplot"
noise v(vref) vdd dec 10 100 10k 1
setplot previous
set np = "$curplot"
alter vdd ac=0
* amp_gain, the amplifier's DC gain v(out)/v(inp - inn) in place: the Tian voltage drive alone, at 0.01 and 0.1 Hz,
* more than a decade below the amplifier's dominant pole (lowest about 1.45 Hz over the grid).  The figure is the
* 0.01 Hz reading; the droop from 0.01 to 0.1 Hz is kept beside it, and blocks/amp/characterize.py takes no figure
* from a point where the two differ by more than 0.1 dB (not flat: the pole is not above them)
alter @v.xdut.vi_tian[acmag]=1
ac dec 1 0.01 0.1
let again = db(v(xdut.pg_tian) / (v(b) - v(a)))
meas ac ag_dc find again at=0.01
meas ac ag_01 find again at=0.1
keep amp_gain_db = ag_dc
keep amp_gain_droop_db = ag_dc - ag_01
* the loop probe (Tian): the voltage drive, then the current drive
ac dec 20 10 1g
set tp = "$curplot"
let v1 = v(pg)
let i1 = i(v.xdut.vi_tian)
alter @v.xdut.vi_tian[acmag]=0
alter @i.xdut.ii_tian[acmag]=1
ac dec 20 10 1g
alter @i.xdut.ii_tian[acmag]=0
