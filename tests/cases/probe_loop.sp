* Known loop for the loop-gain probe
* T(s) = 1000 / (1 + s/p1) x Z / (R2 + Z), Z = rl || c2: with p1 = 10 kHz,
* R2 = 1 kOhm, rl = 2 kOhm and c2 = 15.9 pF, T(1 kHz) = 660 - j66
.param vinj=1 iinj=0
e1 n1 0 b 0 -1000
r1 n1 n2 1k
c1 n2 0 15.915n
e2 n3 0 n2 0 1
r2 n3 a 1k
c2 a 0 15.915p
rl b 0 2k
vprobe b a dc 0 ac {vinj}
iprobe 0 b dc 0 ac {iinj}
.control
set width=400
ac dec 20 1e3 1e9
let va = v(a)
let vb = v(b)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1e3 1e9
let frequency = real(frequency)
let va_re = real(ac1.va)
let va_im = imag(ac1.va)
let vb_re = real(ac1.vb)
let vb_im = imag(ac1.vb)
let ic_re = real(i(vprobe))
let ic_im = imag(i(vprobe))
print frequency va_re va_im vb_re vb_im ic_re ic_im > probe_loop.txt
.endc
.end
