* Delay codes of the receive benches
* Each line gives the code and the named unit interval that centre the tail turn-ons of
* both flip-flops in their bit at typical. The design notes (Receive codes) give the
* arithmetic from the delay bench's instant per code.
.param aligned_code=12 aligned_interval=2
.param leading_code=8 leading_interval=1
.param fast_code=2 fast_interval=1
