* Clock-to-Q with the worst edge on q2 falling
* q1 follows the rising clock edges at 5.0 and 10.0 ns after 325 and 290 ps,
* q2 the falling edges at 16.25 and 21.25 ns after 390 and 470 ps.
.param vdd=1.2
Vvref vref 0 0.2
Vdbase dbase 0 0.18
Vck ck_dl 0 pulse(0 1.2 2.45n 100p 100p 1.15n 2.5n)
Vq1 q1 0 pwl(0 0 5.3n 0 5.35n 1.2 10.265n 1.2 10.315n 0)
Vq2 q2 0 pwl(0 0 16.615n 0 16.665n 1.2 21.695n 1.2 21.745n 0)
.end
