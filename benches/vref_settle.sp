* Reference settling after a full-range code step

Vdd vdd 0 {vdd}

* every code bit falls at 5 ns and rises at 125 ns, behind 1 kohm
Vcode codes 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 125n 0 125.1n {vdd})
Rc0 codes c0 1k
Rc1 codes c1 1k
Rc2 codes c2 1k
Rc3 codes c3 1k
Rc4 codes c4 1k
Rc5 codes c5 1k

Xdac c0 c1 c2 c3 c4 c5 vref vdd 0 vrefdac

* both slicers on the reference, clock parked low
Rlo los lo 1k
Vlo los 0 0
Rhi his hi 1k
Vhi his 0 {vdd}
Vin vins 0 {0.75*vdd}
Rin vins vin 60
Xslr vin vref lo lo lo lo lo lo lo hi dr drb vdd 0 sarm
Xslf vin vref lo lo lo lo lo lo lo hi df dfb vdd 0 sarm

.tran 0.5n 245n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata vref_step.txt v(vref)
quit
.endc
.end
