* photodiode: kit n-diffusion diode of about 50 fF at 1.2 V reverse bias, and its photocurrent
* the laser envelope env (1 V per ampere) is gated by the optical pulse train on node light
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=57 pj=30.2
bph pd 0 i = {ibg} + v(env)*v(light)
