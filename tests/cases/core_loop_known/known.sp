* known loop: a transconductor g pulls the driving node y down from the load node x
* Generator of strong_v.txt, strong_i.txt (g = 1 mS) and weak_v.txt, weak_i.txt
* (g = 0.5 mS): run ngspice -b known.sp in this folder. The return ratio is
* g * (Zs || Zl), with Zs = 100 kOhm || 10 pF and Zl = 10 kOhm || 1 nF.
rl x 0 10k
cl x 0 1n
gdrv y 0 x 0 1m
rs y 0 100k
cs y 0 10p
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter vinj acmag = 1
ac dec 20 1k 100meg
let tv = -v(y) / v(x)
wrdata strong_v.txt tv
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 100meg
let ti = -(1 + i(vinj)) / i(vinj)
wrdata strong_i.txt ti
alter iinj acmag = 0
alter gdrv gain = 0.5m
alter vinj acmag = 1
ac dec 20 1k 100meg
let tv = -v(y) / v(x)
wrdata weak_v.txt tv
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 100meg
let ti = -(1 + i(vinj)) / i(vinj)
wrdata weak_i.txt ti
.endc
.end
