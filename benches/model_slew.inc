* slew of each output, soutp and soutn, after the step at 10 ns
.control
set num_threads=1
* slew of each output between its 50 and 75 % points, past the step's feedthrough, which
* moves the outputs by about a third of their excursion within 0.3 ns
tran 0.05n 200n 0 0.1n
let xpa = v(soutp)
let xna = v(soutn)
meas tran p0 find xpa at=9n
meas tran p1 find xpa at=199n
meas tran n0 find xna at=9n
meas tran n1 find xna at=199n
let plo = p0 + 0.5 * (p1 - p0)
let phi = p0 + 0.75 * (p1 - p0)
let nlo = n0 + 0.5 * (n1 - n0)
let nhi = n0 + 0.75 * (n1 - n0)
meas tran tp1 when xpa=$&plo cross=1
meas tran tp2 when xpa=$&phi cross=1
meas tran tn1 when xna=$&nlo cross=1
meas tran tn2 when xna=$&nhi cross=1
let slew_p = 0.25 * (p1 - p0) / (tp2 - tp1) / 1e6
let slew_n = 0.25 * (n1 - n0) / (tn2 - tn1) / 1e6
echo "slew_p_v_per_us = $&slew_p"
echo "slew_n_v_per_us = $&slew_n"
.endc
