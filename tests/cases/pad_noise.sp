* 6 dB pi pad matched to 50 ohm, for the noise figure of a passive network.
* Source resistor noisy, load resistor noisy=0.  Run at 290 K and at 85 C.
V1 src 0 dc 0 ac 1
Rs src in 50
Rsh1 in 0 150.47602375372455
Rser in out 37.35187703354018
Rsh2 out 0 150.47602375372455
Rl out 0 50 noisy=0
.control
set filetype=ascii
ac lin 5 2.4e9 2.5e9
write ac.raw frequency v(out)
option temp=16.85
noise v(out) V1 lin 5 2.4e9 2.5e9
setplot previous
write noise_16.85.raw frequency onoise_spectrum
option temp=85
noise v(out) V1 lin 5 2.4e9 2.5e9
setplot previous
write noise_85.raw frequency onoise_spectrum
.endc
.end
