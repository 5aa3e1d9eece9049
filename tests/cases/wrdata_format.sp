wrdata table with the column names of the burst and wake benches
vp p 0 pwl(0 0 5n 0 6n 3 14n 3 15n 0)
vq q 0 0
.control
tran 1n 20n
set wr_singlescale
set wr_vecnames
let outp = v(p)
let outn = v(q)
let in1 = v(p)/2.5
let in2 = v(q)
let pd = v(q)
let en = v(q) + 1.2
let gpp = 3.3 - v(p)
let gnp = 3.3 - v(p)
let gpn = v(q) + 3.3
let gnn = v(q) + 3.3
let vddh = v(q) + 3.3
wrdata wrdata_format.dat outp outn in1 in2 pd en gpp gnp gpn gnn vddh
.endc
.end
