jarrah-loop ktc: the noise bench's .noise integration on an RC, against kT/C

* 10 kOhm puts the corner at 16 MHz, so the sweep to 5 GHz holds all but 0.2 % of kT/C.
* benches/ktc_post.tcl compares the total with kT/C of the capacitance found here.
R1 in out 10k
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Vin in 0 DC 0 AC 1

.control
ac lin 1 1e6 1e6
let current = (v(in) - v(out)) / 10e3
let cap = imag(current / v(out)) / (2 * pi * frequency)
echo "ktc_cap_f = $&cap"

* swept as the noise bench sweeps its wideband total
noise v(out) Vin dec 20 20 5G
let total = onoise_total^2
echo "ktc_total_v2 = $&total"
.endc
.end
