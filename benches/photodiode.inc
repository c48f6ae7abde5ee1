* photodiode: kit n-diffusion diode of about 50 fF at 1.2 V reverse bias, and its photocurrent
* background from node bg and laser envelope from node env (1 V per ampere), the laser gated by node light (0 to vdd)
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
bph pd 0 i = v(bg) + v(env)*v(light)/{vdd}
