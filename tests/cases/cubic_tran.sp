* Cubic amplifier y = a1 e + a3 e^3 of the source EMF e = 2 v(in) (matched
* 50 ohm input), two tones of EMF amplitude 50 mV at 2.44 and 2.46 GHz.
* IIP3 as an EMF amplitude: sqrt(4/3 |a1/a3|) = 1 V, 3.98 dBm available.
* The cube is written e*e*e: in ngspice 45 (no compatibility mode) x^3 and
* pow(x,3) of a negative x give |x|^3, an even function with no IM3 at all.
.param a1=10 a3={-4/3*10}
Va s mid dc 0 sin(0 0.05 2.44e9)
Vb mid 0 dc 0 sin(0 0.05 2.46e9)
Rs s in 50
Rin in 0 50
B1 out 0 V = a1*(2*v(in)) + a3*(2*v(in))*(2*v(in))*(2*v(in))
Rl out 0 50
.control
set filetype=ascii
tran 1p 150n 0 1p
write tran.raw time v(in) v(out)
.endc
.end
