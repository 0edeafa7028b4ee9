* LC TANK
* 1 GHz from 100 fF across the tank. The negative conductance exceeds the loss by tank_excess, and its
* cubic term sets a differential amplitude of 0.4 V. The excess is kept small against w0 C (0.6 mS), since
* it sets the harmonics and hence how far the ISF strays from a cosine.
.param tank_c = 100f
.param tank_l = 253.303n
.param tank_r = 20k
.param tank_excess = 5u
.param tank_g1 = {1 / tank_r + tank_excess}
.param tank_g3 = {4 * tank_excess / (3 * 0.16)}

* The inductor is placed outside, so that the held copy can leave it out
.subckt lc_core p n
ctank p n {tank_c}
rtank p n {tank_r}
bgain p n i = {-tank_g1} * v(p, n) + {tank_g3} * v(p, n) * v(p, n) * v(p, n)
* noiseless 1 nS to ground on each node sets the common mode
bground_p p 0 i = 1n * v(p)
bground_n n 0 i = 1n * v(n)
.ends

* GYRATOR WITH TAIL NOISE
* Two behavioural OTAs, each steering its tail current into its pair, so gm = gyrator_k * tail / 2 on each
* side and f0 = gyrator_k * sqrt(tail_a tail_b) / (2 pi node_c). The tail noise is the thermal noise of
* noise_r, low-passed at 50 MHz so that none is left near the carrier.
.param gyrator_c = 200f
.param gyrator_k = 2
.param gyrator_tail = 628.319u
.param gyrator_g1 = 50u
.param gyrator_g3 = {4 * gyrator_g1 / (3 * 0.16)}
.param gyrator_cm = 0.9
.param gyrator_gcm = 10m
.param noise_r = 1k
.param noise_c = 3.1831p
.param noise_gain = 1m

.subckt tail_gyrator ap an bp bn share_a=1 share_b=1
rnoise x 0 {noise_r}
cnoise x 0 {noise_c}
* tail_b sets the OTA from pair a to pair b, tail_a the crossed one from b back to a
bsteer_bp bp 0 i = ({gyrator_tail} + {share_b * noise_gain} * v(x)) * (1 + {gyrator_k} * v(ap, an)) / 2
bsteer_bn bn 0 i = ({gyrator_tail} + {share_b * noise_gain} * v(x)) * (1 - {gyrator_k} * v(ap, an)) / 2
bsteer_ap ap 0 i = ({gyrator_tail} + {share_a * noise_gain} * v(x)) * (1 - {gyrator_k} * v(bp, bn)) / 2
bsteer_an an 0 i = ({gyrator_tail} + {share_a * noise_gain} * v(x)) * (1 + {gyrator_k} * v(bp, bn)) / 2
cap ap 0 {gyrator_c}
can an 0 {gyrator_c}
cbp bp 0 {gyrator_c}
cbn bn 0 {gyrator_c}
* common-mode loads, which pass no differential current
bload_ap ap 0 i = {gyrator_gcm} * ((v(ap) + v(an)) / 2 - {gyrator_cm})
bload_an an 0 i = {gyrator_gcm} * ((v(ap) + v(an)) / 2 - {gyrator_cm})
bload_bp bp 0 i = {gyrator_gcm} * ((v(bp) + v(bn)) / 2 - {gyrator_cm})
bload_bn bn 0 i = {gyrator_gcm} * ((v(bp) + v(bn)) / 2 - {gyrator_cm})
bgain ap an i = {-gyrator_g1} * v(ap, an) + {gyrator_g3} * v(ap, an) * v(ap, an) * v(ap, an)
.ends
