model track: noise of the sampling network in ph1, and of one resistor and one transistor
.include $ROOT/benches/harness.spice

vsupply vdd 0 {vdd}
vcmi_level cmi_level 0 0.56
xcmi cmi_level cmi 0 reference
vcmo_level cmo_level 0 {vdd/2}
xcmo cmo_level cmo 0 reference

* sampling network frozen in ph1, outputs at VCMO
vtrack_level track_level 0 {vdd/2} ac 1
rtrackp track_level trackp 500
rtrackn track_level trackn 500
xtrack trackp trackn sump sumn cmo cmo cmi vdd 0 vdd 0 0 vdd vdd 0 sampling
bacross across 0 v = v(xtrack.botp) - v(sump) - v(xtrack.botn) + v(sumn)

* one rppd fed by a noiseless current source, one NMOS into a noiseless load
iresistor 0 resistor dc 10u ac 1
xresistor resistor 0 0 rppd w=1u l=10u b=0
vgate gate 0 dc 0.5 ac 1
rload vdd drain 20k noisy=0
xtransistor drain gate 0 0 sg13_lv_nmos w=2u l=0.5u

.control
op
let resistor_ohms = v(resistor) / 10u
print resistor_ohms

* each noise run makes a spectrum plot and a total plot, noise1 and noise2 first
noise v(across) vtrack_level dec 20 1 100g
let track_noise_v = noise2.onoise_total
print track_noise_v

noise v(resistor) iresistor lin 2 1meg 2meg
let resistor_density = noise3.onoise_spectrum[0]
print resistor_density

noise v(drain) vgate lin 2 1meg 2meg
let transistor_density = noise5.onoise_spectrum[0]
print transistor_density
.endc
.end
