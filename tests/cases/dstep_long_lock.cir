* Delay line code step measures, ideal line after a long lock wait
* The line of dstep_steps.cir, every waveform 100 ns later, behind the lock wait of 1.08 V.
* ck_dl and ckout toggle through the wait, 40 edges before the stepping window, more than
* the deck keeps of either, so the figures are those of dstep_steps.cir.
.param vdd=1.2 base=0 mask=1 lock_wait=100n
.param period=2.5n sample=400p capture=500p clock_to_q=150p
.param launch0=900p launch1=940p launch2=980p launch3=1020p

* code arithmetic
.func bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i+1))}
.func gray(c, i) {abs(bit(c, i) - bit(c, i+1))}
.func flip(i) {abs(bit(base, i) - bit(mask, i))}
.param alt={flip(0) + 2*flip(1) + 4*flip(2) + 8*flip(3)}

* tap delay and high time of each code
.func tap(c) {300p + 40p*c + (c >= 8 ? 100p : 0)}
.func high(c) {period/2}

* edges of ck_dl, new code selected in cycles 4 and 6
.param r0={tap(base)} f0={r0 + high(base)}
.param r1={period + tap(base)} f1={r1 + high(base)}
.param r2={2*period + tap(base)} f2={r2 + high(base)}
.param r3={3*period + tap(base)} f3={r3 + high(base)}
.param r4={4*period + tap(alt)} f4={r4 + high(alt)}
.param r5={5*period + tap(base)} f5={r5 + high(base)}
.param r6={6*period + tap(alt)} f6={r6 + high(alt)}
.param r7={7*period + tap(base)} f7={r7 + high(base)}

* waveforms with 50 ps ramps
.func ramp(x) {max(0, min(1, x/50p + 0.5))}
.func clock(t) {ramp(t - r0) - ramp(t - f0) + ramp(t - r1) - ramp(t - f1) + ramp(t - r2) - ramp(t - f2) + ramp(t - r3) - ramp(t - f3) + ramp(t - r4) - ramp(t - f4) + ramp(t - r5) - ramp(t - f5) + ramp(t - r6) - ramp(t - f6) + ramp(t - r7) - ramp(t - f7)}
.func launches(t) {ramp(t - r2) - ramp(t - r3) + ramp(t - r4) - ramp(t - r5) + ramp(t - r6) - ramp(t - r7)}
.func captures(t) {ramp(t - f2) - ramp(t - f3) + ramp(t - f4) - ramp(t - f5) + ramp(t - f6) - ramp(t - f7)}

* clock through the lock wait, stopped a period before the line's first edge
.func phase(t) {t/period - floor(t/period)}
.func waiting(t) {(t < lock_wait - period) * (ramp(period*(phase(t) - 0.1)) - ramp(period*(phase(t) - 0.5)))}
Bck_dl ck_dl 0 v=vdd*(clock(time - lock_wait) + waiting(time))
Bckout ckout 0 v=vdd*(clock(time - lock_wait - sample) + waiting(time - sample))
Brun run 0 v=vdd*ramp(time - lock_wait - f1 - sample - 50p)
Bcode0 dcode0 0 v=vdd*(bit(base, 0) + (bit(alt, 0) - bit(base, 0))*launches(time - lock_wait - sample - launch0))
Bcode1 dcode1 0 v=vdd*(bit(base, 1) + (bit(alt, 1) - bit(base, 1))*launches(time - lock_wait - sample - launch1))
Bcode2 dcode2 0 v=vdd*(bit(base, 2) + (bit(alt, 2) - bit(base, 2))*launches(time - lock_wait - sample - launch2))
Bcode3 dcode3 0 v=vdd*(bit(base, 3) + (bit(alt, 3) - bit(base, 3))*launches(time - lock_wait - sample - launch3))

* capture clock and register
.subckt line
Bck_cap ck_cap 0 v=vdd*(1 - clock(time - lock_wait - capture))
Bcap0 cap0 0 v=vdd*(gray(base, 0) + (gray(alt, 0) - gray(base, 0))*captures(time - lock_wait - capture - clock_to_q))
Bcap1 cap1 0 v=vdd*(gray(base, 1) + (gray(alt, 1) - gray(base, 1))*captures(time - lock_wait - capture - clock_to_q))
Bcap2 cap2 0 v=vdd*(gray(base, 2) + (gray(alt, 2) - gray(base, 2))*captures(time - lock_wait - capture - clock_to_q))
Bcap3 cap3 0 v=vdd*(gray(base, 3) + (gray(alt, 3) - gray(base, 3))*captures(time - lock_wait - capture - clock_to_q))
.ends
Xdl line
.end
