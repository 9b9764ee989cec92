* rhigh_noise: one rhigh unit makes its thermal noise (design review R9), before the noise
* bench is trusted. One unit of the divider's geometry from node n to ground, fed by a 1 uA
* current source (its DC resistance is v(n)/1 uA) that is also the .noise input; the output
* noise density at n, at 1 kHz, is compared with sqrt(4kTR) at 27 C (the row runs at tt).
* rhigh_noise_ratio = measured / expected; 1.0 for thermal noise alone.
Itest 0 n dc 1u ac 1
XRu n 0 0 rhigh w=1e-6 l=1e-6 m=1 b=0
.control
op
let r_ohm = v(n)/1u
let expected = sqrt(4*1.380649e-23*300.15*r_ohm)
print r_ohm
noise v(n) Itest dec 1 1k 10k
let measured = noise1.onoise_spectrum[0]
let rhigh_noise_ratio = measured/op1.expected
let expected = op1.expected
print measured expected rhigh_noise_ratio
.endc
.end
