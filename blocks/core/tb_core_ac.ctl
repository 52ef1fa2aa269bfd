* operating point with a retry ladder: the xhigh_po strings admit unphysical DC solutions (e.g. V(A) =
* -13864 V at ss 1.0 V 5 C) that the default gmin path can land in; a point that is still unphysical after
* the ladder is reported as such by the characterisation (never used as a figure).
* keepopinfo: every ac and noise analysis below runs an op of its own first (ngspice's), from the same start but not
* always to the same solution; each leaves that op as a plot of its own (the one before its result), compared
* with this op at the end (op_moved)
option keepopinfo
op
if (v(a) < 0.3) | (v(a) > 1.0) | (v(vref) < 0.3) | (v(vref) > 0.75)
  option gminsteps=20
  op
end
keep vref_op = v(vref)
keep va_op = v(a)
* the op checked whole by the characterisation (blocks/core/characterize.py ac_unphysical): its lowest and highest
* node voltage over every node of the circuit (sensing sources the ac bench adds, node_range_sources), the
* amplifier's input difference the loop settles at, its DC gain (amp_gain_db below) and the loop gain at the
* probe's lowest frequency (loop_dc_db)
keep vmin_op = v(dvt_vmin)
keep vmax_op = v(dvt_vmax)
keep vid_op = v(b) - v(a)
set dvt_op = "$curplot"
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
setplot previous
set dvt_ops = "$curplot"
noise v(vref) vdd dec 10 100 10k 1
setplot previous
set np = "$curplot"
setplot previous
set dvt_ops = ( $dvt_ops $curplot )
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
setplot previous
set dvt_ops = ( $dvt_ops $curplot )
* the loop probe (Tian): the voltage drive, then the current drive
ac dec 20 10 1g
set tp = "$curplot"
let v1 = v(pg)
let i1 = i(v.xdut.vi_tian)
setplot previous
set dvt_ops = ( $dvt_ops $curplot )
alter @v.xdut.vi_tian[acmag]=0
alter @i.xdut.ii_tian[acmag]=1
ac dec 20 10 1g
alter @i.xdut.ii_tian[acmag]=0
set dvt_last = "$curplot"
setplot previous
set dvt_ops = ( $dvt_ops $curplot )
setplot $dvt_last
* op_moved: the largest change, from this bench's op to the op of any of its five analyses, of the core's nets, the
* lowest and highest node voltage and the sum of every node voltage (the sensing sources); the characterisation
* takes no figure from a point whose analyses did not all run at the op it checks
let dvt_moved = 0
foreach dvt_p $dvt_ops
  foreach dvt_n vref pg nb pb a b x gc dvt_vmin dvt_vmax dvt_vsum
    let dvt_t = abs({$dvt_p}.$dvt_n - {$dvt_op}.$dvt_n)
    let dvt_moved = (dvt_moved + dvt_t + abs(dvt_moved - dvt_t)) / 2
  end
end
keep op_moved = dvt_moved
