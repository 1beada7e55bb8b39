jarrah-loop stress: start-up with cal = 1, then full-scale overload, every node saved

* Cal is released at the falling clk edge that ends cycle 10, as the start-up logic
* releases it, and the input then sits at full scale for another 30 cycles.
.param vdiff = 0.9
.param cal = 1
.param cal_end = 1.953125u
.param bit4 = 1
.param bit3 = 0
.param bit2 = 0
.param bit1 = 0
.param bit0 = 0

.include benches/whole_circuit.inc

.options klu

.control
* no .save, so every node is kept, and no linearize, because the peaks on the
* bootstrapped nodes last about 0.3 ns and a 1 ns record steps over them
tran 1n 7.814u 0 4n uic
set filetype=ascii
write stress.raw
.endc
.end
