* Non-reciprocal two-port: 100 ohm at port 1 sensed by a 20 mS transconductance into 200 ohm
* and 0.5 pF at port 2, with 2 kohm of feedback so that S12 is small but not zero.
* The transconductance is noiseless and the port 2 load is noisy=0, so .noise counts the
* source, Rin, Rout and Rf. Node and file names are those of notalo.lna, whose readers take them.
V1 s1 0 dc 0 ac 1
R1 s1 rfin 50
Rin rfin 0 100
Gm rfout 0 rfin 0 20m
Rout rfout 0 200
Cout rfout 0 0.5p
Rf rfin rfout 2k
R2 rfout s2 50 noisy=0
V2 s2 0 dc 0 ac 0
.control
set filetype=ascii
ac lin 31 1e9 4e9
write g1_p1_band.raw v(rfin) v(rfout)
noise v(rfout) V1 lin 31 1e9 4e9
setplot previous
write g1_noise.raw onoise_spectrum
alter V1 acmag=0
alter V2 acmag=1
ac lin 31 1e9 4e9
write g1_p2_band.raw v(rfin) v(rfout)
.endc
.end
