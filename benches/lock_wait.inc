* Wait for the delay-locked loop
* rst falls at time zero, and nothing before lock_wait is judged. The loop settles within
* 10 ps of its final phase in about 50 ns at tt and 40 ns at fast, and in about 60 ns at
* cold and 90 ns at slow (dll bench), so the wait follows the corner's supply.
.param lock_wait={vdd > 1.15 ? 55n : 100n}
