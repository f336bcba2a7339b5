* Clock-to-Q with an edge later than half a period
* q1 rises 1300 ps after the rising clock edge at 5.0 ns and falls 290 ps after
* the one at 10.0 ns, q2 follows the falling edges after 390 and 470 ps.
.param vdd=1.2
Vvref vref 0 0.2
Vdbase dbase 0 0.18
Vck ck_dl 0 pulse(0 1.2 2.45n 100p 100p 1.15n 2.5n)
Vq1 q1 0 pwl(0 0 6.275n 0 6.325n 1.2 10.265n 1.2 10.315n 0)
Vq2 q2 0 pwl(0 0 16.615n 0 16.665n 1.2 21.695n 1.2 21.745n 0)
.end
