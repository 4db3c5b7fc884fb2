* Bench drivers for the macro's pins

* Trim word, each bit through 1 kOhm
.subckt bench_trim T0 T1 T2 T3 T4 T5 T6 params: code=76 level=1.8
v0 b0 0 {level*(floor(code/1)-2*floor(code/2))}
v1 b1 0 {level*(floor(code/2)-2*floor(code/4))}
v2 b2 0 {level*(floor(code/4)-2*floor(code/8))}
v3 b3 0 {level*(floor(code/8)-2*floor(code/16))}
v4 b4 0 {level*(floor(code/16)-2*floor(code/32))}
v5 b5 0 {level*(floor(code/32)-2*floor(code/64))}
v6 b6 0 {level*(floor(code/64)-2*floor(code/128))}
r0 b0 T0 1k
r1 b1 T1 1k
r2 b2 T2 1k
r3 b3 T3 1k
r4 b4 T4 1k
r5 b5 T5 1k
r6 b6 T6 1k
.ends

* Offset word, each bit through 1 kOhm
.subckt bench_offset O0 O1 O2 O3 O4 O5 O6 O7 O8 O9 O10 O11 params: code=0 level=1.8
v0 b0 0 {level*(floor(code/1)-2*floor(code/2))}
v1 b1 0 {level*(floor(code/2)-2*floor(code/4))}
v2 b2 0 {level*(floor(code/4)-2*floor(code/8))}
v3 b3 0 {level*(floor(code/8)-2*floor(code/16))}
v4 b4 0 {level*(floor(code/16)-2*floor(code/32))}
v5 b5 0 {level*(floor(code/32)-2*floor(code/64))}
v6 b6 0 {level*(floor(code/64)-2*floor(code/128))}
v7 b7 0 {level*(floor(code/128)-2*floor(code/256))}
v8 b8 0 {level*(floor(code/256)-2*floor(code/512))}
v9 b9 0 {level*(floor(code/512)-2*floor(code/1024))}
v10 b10 0 {level*(floor(code/1024)-2*floor(code/2048))}
v11 b11 0 {level*(floor(code/2048)-2*floor(code/4096))}
r0 b0 O0 1k
r1 b1 O1 1k
r2 b2 O2 1k
r3 b3 O3 1k
r4 b4 O4 1k
r5 b5 O5 1k
r6 b6 O6 1k
r7 b7 O7 1k
r8 b8 O8 1k
r9 b9 O9 1k
r10 b10 O10 1k
r11 b11 O11 1k
.ends

* References: 100 nA into IREF, 0.8 V behind 10 kOhm on VREFC
.subckt bench_refs IREF VREFC
iref 0 IREF 100n
cref IREF 0 1p
vref src 0 0.8
rref src VREFC 10k
.ends
