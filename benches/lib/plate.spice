* Hall plate bench model
* The A-B arm is a noisy resistor plus a noiseless B source for its voltage coefficient, and
* the Hall sources are B sources too, so only the four resistors make noise (noisy=0 silences them).
.subckt plate a b c d hall rarm=3.3k imbalance=0.015 coeff=2e-3 hall_gain=3.5 tone_freq=1k phase_deg=0 noisy=1

* contact current sense
Vsense_a a ai 0
Vsense_b b bi 0
Vsense_c c ci 0
Vsense_d d di 0

* arms
* The arm's mean potential is clamped to -1 to 2 V, well outside the contacts' 0 to 0.8 V. Without
* the clamp Newton can find a second operating point near -500 V where the arm's resistance vanishes.
Rab ai abx {rarm*(1+imbalance)} noisy={noisy}
Bab abx bi v=v(ai,abx)*coeff*max(-1, min(2, (v(ai)+v(bi))/2))
Rbc bi ci {rarm} noisy={noisy}
Rcd ci di {rarm} noisy={noisy}
Rda di ai {rarm} noisy={noisy}

* Hall effect
* Each current is sized for the bridge's Thevenin resistance between the read pair (2 rarm || 2 rarm),
* so the open-circuit read voltage gains hall_gain*s(t) times the bias current.
Bhall_bd di bi i=hall_gain*sin(2*pi*tone_freq*time + phase_deg*pi/180)*(i(Vsense_a)-i(Vsense_c))/2/rarm
Bhall_ca ai ci i=hall_gain*sin(2*pi*tone_freq*time + phase_deg*pi/180)*(i(Vsense_b)-i(Vsense_d))/2/rarm

* open-circuit Hall voltage of the present phase
Bref hall 0 v=hall_gain*sin(2*pi*tone_freq*time + phase_deg*pi/180)*(abs(i(Vsense_a)-i(Vsense_c))+abs(i(Vsense_b)-i(Vsense_d)))/2

* contact capacitance
Ca a 0 2p
Cb b 0 2p
Cc c 0 2p
Cd d 0 2p
.ends plate
