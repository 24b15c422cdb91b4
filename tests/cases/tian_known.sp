* tian_known: Tian's probe on a loop of ideal elements with an analytic phase margin
* Written for the OPHLO tests (the D6 finding: the probe shown once on a circuit with a known
* phase margin). Two-pole loop broken between XD (output of stage 2) and XG (input of stage 1),
* loaded at the break (Rin, Cin at XG), so a plain voltage break would be wrong.
*   stage 1: inverting gm1 = 1 mS into R1 = 100k || C1 = 5p      -> A1 = 100
*   stage 2: gm2 = 1 mS into R2 = 2k || C2 = 0.5p at XD, loaded by Rin = 100k || Cin = 1p
*   T(s) = A1 A2 / ((1 + s/p1)(1 + s/p2)), A2 = gm2 (R2 || Rin), p2 = 1/((R2 || Rin)(C2 + Cin))
* Analytic (hand arithmetic, also in tests/test_loop.py): A0 = 196.08 (45.85 dB),
* f(p1) = 318.3 kHz, f(p2) = 54.14 MHz, unity gain at 47.08 MHz, PM = 49.36 deg.
* The probe and the vectors written are the same as in benches/loop.sp.
Rin xg 0 100k
Cin xg 0 1p
G1 n1 0 xg 0 1m
R1 n1 0 100k
C1 n1 0 5p
G2 0 xd n1 0 1m
R2 xd 0 2k
C2 xd 0 0.5p
Vx xd xg dc 0 ac 1
Ix 0 xd dc 0 ac 0
.control
set noaskquit
alter @vx[acmag]=1
alter @ix[acmag]=0
ac dec 100 1k 10g
let va = v(xd)
let ia = i(vx)
alter @vx[acmag]=0
alter @ix[acmag]=1
ac dec 100 1k 10g
let va_re = real(ac1.va)
let va_im = imag(ac1.va)
let ia_re = real(ac1.ia)
let ia_im = imag(ac1.ia)
let vb_re = real(v(xd))
let vb_im = imag(v(xd))
let ib_re = real(i(vx))
let ib_im = imag(i(vx))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop_probe.txt va_re va_im ia_re ia_im vb_re vb_im ib_re ib_im
.endc
.end
