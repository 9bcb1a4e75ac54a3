channel: time step too small during the supply ramp
===================================================

Cause: with vdda and vddd ramping together, ngspice stopped near 5.8 us
('timestep too small', node vdda) in most option sets tried. It appeared only
while vdda rose with vddd still low, that is while the 22 level shifters had
undefined inputs; the node that forced the step was not found.

Fix: the bench brings vddd up first (0 to 3 us) and vdda after it (5 to
15 us), each through 1 Ohm with 1 nF of decoupling, as a chip with a core
supply that comes up first would. The runs then pass the ramp in every case
tried at tt.
