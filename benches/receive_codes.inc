* Delay codes of the receive benches
* Each line gives the code and the named unit interval that centre the tail turn-ons of
* both flip-flops in their bit at typical. The design notes (Receive codes) give the
* arithmetic from the delay bench's instant per code.
.param aligned_code=6 aligned_interval=1
.param leading_code=2 leading_interval=0
.param fast_code=4 fast_interval=1
